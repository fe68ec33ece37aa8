.subckt ota inp inn fold1 fold2 pgate ngate vbp vcp vbn vcn vabp vabn wellq pd pdb vddio vss

* tail and input pair
* The pair's well is wellq, not its common source: a well on the common source would carry
* every channel step through its junctions into the fold nodes and the 10 kOhm-driven input.
xtail tail vbp vddio vddio sg13_hv_pmos w=35.4u l=4u ng=4 ; gm/id 5, L 4u, W 35.4u, 4 fingers, 2 dummies, 18 uA tail, long L for rejection
xpin fold2 inp tail wellq sg13_hv_pmos w=110.76u l=3u ng=12 ; gm/id 12, L 3u, W 110.76u, 12 fingers, 2 dummies, pair, common centroid with xpfb
xpfb fold1 inn tail wellq sg13_hv_pmos w=110.76u l=3u ng=12 ; gm/id 12, L 3u, W 110.76u, 12 fingers, 2 dummies, pair, common centroid with xpin

* quiet well of the pair
* The pair's 0.3 pF of gate-to-bulk capacitance would put vddio straight onto the input,
* whose impedance is the sense point's 10 kOhm, so the well is fed through a low-pass.
* The corner stays under 10 kHz with rhigh at bcs and 125 C (about 2.2 MOhm) and the cap
* at bcs; the well leaks only nanoamps, so the drop across the resistor stays in millivolts.
xrwell vddio wellq vss rhigh w=0.5u l=60u b=20 ; well filter, L 60u, W 0.5u, 21 segments, about 4 MOhm at typ and 27 C, under the capacitor
xcwell wellq vss cap_cmim w=80u l=80u ; well filter, 80u x 80u, about 9.6 pF, top plate on the well, bottom plate on vss
* A 40 us time constant would leave the well lagging the supply ramp and forward-bias the
* pair's sources into it, so the well is tied to vddio in power-down.
xwellpre wellq pdb vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ; switch, L 0.4u, W 2u, well to vddio in power-down

* fold sinks, 1.5 times the tail
xsink1 fold1 vbn vss vss sg13_hv_nmos w=156.08u l=6u ng=16 ; gm/id 9 at ff and 125 C, L 6u, W 156.08u, 16 fingers, 2 dummies, 27 uA, area for matching
xsink2 fold2 vbn vss vss sg13_hv_nmos w=156.08u l=6u ng=16 ; gm/id 9 at ff and 125 C, L 6u, W 156.08u, 16 fingers, 2 dummies, 27 uA, area for matching

* nmos cascodes
xncas1 mirror vcn fold1 vss sg13_hv_nmos w=95.95u l=1u ng=10 ; gm/id 20, L 1u, W 95.95u, 10 fingers, 2 dummies, fold cascode
xncas2 ngate vcn fold2 vss sg13_hv_nmos w=95.95u l=1u ng=10 ; gm/id 20, L 1u, W 95.95u, 10 fingers, 2 dummies, fold cascode

* low-voltage cascode pmos mirror
xsrc1 top1 mirror vddio vddio sg13_hv_pmos w=46.74u l=5u ng=6 ; gm/id 5, L 5u, W 46.74u, 6 fingers, 2 dummies, mirror input
xsrc2 top2 mirror vddio vddio sg13_hv_pmos w=46.74u l=5u ng=6 ; gm/id 5, L 5u, W 46.74u, 6 fingers, 2 dummies, mirror output
xpcas1 mirror vcp top1 vddio sg13_hv_pmos w=160.395u l=1u ng=17 ; gm/id 16, L 1u, W 160.395u, 17 fingers, 2 dummies, mirror cascode
xpcas2 pgate vcp top2 vddio sg13_hv_pmos w=160.395u l=1u ng=17 ; gm/id 16, L 1u, W 160.395u, 17 fingers, 2 dummies, mirror cascode

* floating class-ab control
xabp ngate vabp pgate pgate sg13_hv_pmos w=20.445u l=1u ng=3 ; gm/id 10, L 1u, W 20.445u, 3 fingers, 2 dummies, floating class-ab pmos
xabn pgate vabn ngate vss sg13_hv_nmos w=6.055u l=1u ng=1 ; gm/id 10.5, L 1u, W 6.055u, 1 finger, 2 dummies, floating class-ab nmos

* power-down
* Long switches keep their leakage into the fold nodes far below a trim step when hot.
xtailoff tail pd vss vss sg13_hv_nmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, tail to vss in power-down
xfold1off fold1 pd vss vss sg13_hv_nmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, fold1 to vss in power-down
xfold2off fold2 pd vss vss sg13_hv_nmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, fold2 to vss in power-down
xmirroroff mirror pdb vddio vddio sg13_hv_pmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, mirror gate to vddio in power-down
.ends
