.subckt core inp inn pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio vss
xota inp inn fold1 fold2 pgate ngate vbp vcp vbn vcn vabp vabn wellq pd pdb vddio vss ota
xout pgate ngate fold2 pad vbp vbn vabp vabn pd pdb vddio vss outstage
xtrim fold1 fold2 t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vbp vddio vss trimdac
.ends core
