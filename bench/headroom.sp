headroom of the signal path
* The ota, output stage and trim DAC are instantiated from their schematics, not as the drawn
* core, because the extracted core has its devices split into fingers and renumbered.
* Operating point of the buffer in unity gain with the input at 0.2 V and at 1.4 V; for each
* signal-path device the margin |vds| - |vdsat| is printed, then the smallest.

.include netlist/ota.spice
.include netlist/outstage.spice
.include netlist/bias.spice
.include netlist/trimdac.spice
.include netlist/esd.spice

.options method=gear

vsupply vddio 0 {vdd}
* reference current, sunk with a 0.1 V compliance knee as a tester source would
biref iref 0 i = 10u * tanh(v(iref) / 0.1)
vpd pd 0 0
vpdb pdb 0 {vdd}

* trim at mid code 100000
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vtb0 tb0 0 {vdd}
vtb1 tb1 0 {vdd}
vtb2 tb2 0 {vdd}
vtb3 tb3 0 {vdd}
vtb4 tb4 0 {vdd}
vtb5 tb5 0 0

.param level=0.2
vsense sense 0 {level}
rsense sense inp 10k
xota inp pad fold1 fold2 pgate ngate vbp vcp vbn vcn vabp vabn wellq pd pdb vddio 0 ota
xout pgate ngate fold2 pad vbp vbn vabp vabn pd pdb vddio 0 outstage
xtrim fold1 fold2 t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vbp vddio 0 trimdac
xbias iref vbp vcp vbn vcn pd pdb vddio 0 bias
xesd pad vddio 0 esd
cload pad 0 20p

* The core holds no latch, so its operating point is unique.
.control
foreach level 0.2 1.4
  alterparam level = $level
  reset
  op
  let margin_xtail_mv = (abs(@n.xota.xtail.nsg13_hv_pmos[vds]) - abs(@n.xota.xtail.nsg13_hv_pmos[vdss])) * 1000
  let margin_xpin_mv = (abs(@n.xota.xpin.nsg13_hv_pmos[vds]) - abs(@n.xota.xpin.nsg13_hv_pmos[vdss])) * 1000
  let margin_xpfb_mv = (abs(@n.xota.xpfb.nsg13_hv_pmos[vds]) - abs(@n.xota.xpfb.nsg13_hv_pmos[vdss])) * 1000
  let margin_xsink1_mv = (abs(@n.xota.xsink1.nsg13_hv_nmos[vds]) - abs(@n.xota.xsink1.nsg13_hv_nmos[vdss])) * 1000
  let margin_xsink2_mv = (abs(@n.xota.xsink2.nsg13_hv_nmos[vds]) - abs(@n.xota.xsink2.nsg13_hv_nmos[vdss])) * 1000
  let margin_xncas1_mv = (abs(@n.xota.xncas1.nsg13_hv_nmos[vds]) - abs(@n.xota.xncas1.nsg13_hv_nmos[vdss])) * 1000
  let margin_xncas2_mv = (abs(@n.xota.xncas2.nsg13_hv_nmos[vds]) - abs(@n.xota.xncas2.nsg13_hv_nmos[vdss])) * 1000
  let margin_xsrc1_mv = (abs(@n.xota.xsrc1.nsg13_hv_pmos[vds]) - abs(@n.xota.xsrc1.nsg13_hv_pmos[vdss])) * 1000
  let margin_xsrc2_mv = (abs(@n.xota.xsrc2.nsg13_hv_pmos[vds]) - abs(@n.xota.xsrc2.nsg13_hv_pmos[vdss])) * 1000
  let margin_xpcas1_mv = (abs(@n.xota.xpcas1.nsg13_hv_pmos[vds]) - abs(@n.xota.xpcas1.nsg13_hv_pmos[vdss])) * 1000
  let margin_xpcas2_mv = (abs(@n.xota.xpcas2.nsg13_hv_pmos[vds]) - abs(@n.xota.xpcas2.nsg13_hv_pmos[vdss])) * 1000
  let margin_xabp_mv = (abs(@n.xota.xabp.nsg13_hv_pmos[vds]) - abs(@n.xota.xabp.nsg13_hv_pmos[vdss])) * 1000
  let margin_xabn_mv = (abs(@n.xota.xabn.nsg13_hv_nmos[vds]) - abs(@n.xota.xabn.nsg13_hv_nmos[vdss])) * 1000
  let margin_xoutp_mv = (abs(@n.xout.xoutp.nsg13_hv_pmos[vds]) - abs(@n.xout.xoutp.nsg13_hv_pmos[vdss])) * 1000
  let margin_xoutn_mv = (abs(@n.xout.xoutn.nsg13_hv_nmos[vds]) - abs(@n.xout.xoutn.nsg13_hv_nmos[vdss])) * 1000
  print margin_xtail_mv margin_xpin_mv margin_xpfb_mv margin_xsink1_mv margin_xsink2_mv margin_xncas1_mv margin_xncas2_mv margin_xsrc1_mv
  print margin_xsrc2_mv margin_xpcas1_mv margin_xpcas2_mv margin_xabp_mv margin_xabn_mv margin_xoutp_mv margin_xoutn_mv
  let margins = vector(15)
  let margins[0] = margin_xtail_mv
  let margins[1] = margin_xpin_mv
  let margins[2] = margin_xpfb_mv
  let margins[3] = margin_xsink1_mv
  let margins[4] = margin_xsink2_mv
  let margins[5] = margin_xncas1_mv
  let margins[6] = margin_xncas2_mv
  let margins[7] = margin_xsrc1_mv
  let margins[8] = margin_xsrc2_mv
  let margins[9] = margin_xpcas1_mv
  let margins[10] = margin_xpcas2_mv
  let margins[11] = margin_xabp_mv
  let margins[12] = margin_xabn_mv
  let margins[13] = margin_xoutp_mv
  let margins[14] = margin_xoutn_mv
  let headroom_mv = vecmin(margins)
  print headroom_mv
end
.endc
.end
