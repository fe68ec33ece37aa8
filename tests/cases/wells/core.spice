* core, extracted by Magic
.subckt core inp pad vddio vss
X0 pgate vabp xout_rp pgate sg13_hv_pmos w=1u l=1u
X1 xout_rp xout_rp vddio vddio sg13_hv_pmos w=1u l=1u
Cw1 pgate vss 1e-15
.ends core
