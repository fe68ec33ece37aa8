.subckt mux8 in0 in1 in2 in3 in4 in5 in6 in7 out fb on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 pd pdb vddio vss

* The front switch is NMOS only. With vddio at 0 V a PMOS here would tie a live
* sense point to the unpowered rail through its drain junction and channel.
* While enabled, an off channel's middle node is held at fb, the buffer output, so
* that its output gate sees no drain-source voltage and leaks nothing into out.

* quiet well of the output-side pmos switches
* Their drain junctions sit on the buffer input, which is driven through 10 kOhm, so their
* well is fed through a low-pass rather than from vddio, and tied to vddio in power-down.
xrwell vddio well vss rhigh w=0.5u l=60u b=4 ; well filter, L 60u, W 0.5u, 5 segments, about 0.9 MOhm at typ and 27 C
xcwell well vss cap_cmim w=37u l=37u ; well filter, 37u x 37u, about 2 pF, top plate on the well, bottom plate on vss
xwellpre well pdb vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1 ; switch, L 0.4u, W 1u, well to vddio in power-down

* channel 0
xfront0 in0 on0 middle0 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, front switch, open whenever its gate or vddio is low
xoutn0 out on0 middle0 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, output gate NMOS, drain on out
xoutp0 out onb0 middle0 well sg13_hv_pmos w=4u l=0.4u ng=2 ; switch, L 0.4u, W 4u, 2 fingers, no dummies, output gate PMOS, drain on out
xhold0 middle0 onb0 hold0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, ties an off middle node to fb
xholdpd0 hold0 pdb fb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, opens the hold in power-down
xpark0 middle0 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, middle node to vss in power-down

* channel 1
xfront1 in1 on1 middle1 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, front switch, open whenever its gate or vddio is low
xoutn1 out on1 middle1 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, output gate NMOS, drain on out
xoutp1 out onb1 middle1 well sg13_hv_pmos w=4u l=0.4u ng=2 ; switch, L 0.4u, W 4u, 2 fingers, no dummies, output gate PMOS, drain on out
xhold1 middle1 onb1 hold1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, ties an off middle node to fb
xholdpd1 hold1 pdb fb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, opens the hold in power-down
xpark1 middle1 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, middle node to vss in power-down

* channel 2
xfront2 in2 on2 middle2 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, front switch, open whenever its gate or vddio is low
xoutn2 out on2 middle2 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, output gate NMOS, drain on out
xoutp2 out onb2 middle2 well sg13_hv_pmos w=4u l=0.4u ng=2 ; switch, L 0.4u, W 4u, 2 fingers, no dummies, output gate PMOS, drain on out
xhold2 middle2 onb2 hold2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, ties an off middle node to fb
xholdpd2 hold2 pdb fb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, opens the hold in power-down
xpark2 middle2 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, middle node to vss in power-down

* channel 3
xfront3 in3 on3 middle3 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, front switch, open whenever its gate or vddio is low
xoutn3 out on3 middle3 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, output gate NMOS, drain on out
xoutp3 out onb3 middle3 well sg13_hv_pmos w=4u l=0.4u ng=2 ; switch, L 0.4u, W 4u, 2 fingers, no dummies, output gate PMOS, drain on out
xhold3 middle3 onb3 hold3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, ties an off middle node to fb
xholdpd3 hold3 pdb fb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, opens the hold in power-down
xpark3 middle3 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, middle node to vss in power-down

* channel 4
xfront4 in4 on4 middle4 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, front switch, open whenever its gate or vddio is low
xoutn4 out on4 middle4 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, output gate NMOS, drain on out
xoutp4 out onb4 middle4 well sg13_hv_pmos w=4u l=0.4u ng=2 ; switch, L 0.4u, W 4u, 2 fingers, no dummies, output gate PMOS, drain on out
xhold4 middle4 onb4 hold4 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, ties an off middle node to fb
xholdpd4 hold4 pdb fb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, opens the hold in power-down
xpark4 middle4 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, middle node to vss in power-down

* channel 5
xfront5 in5 on5 middle5 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, front switch, open whenever its gate or vddio is low
xoutn5 out on5 middle5 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, output gate NMOS, drain on out
xoutp5 out onb5 middle5 well sg13_hv_pmos w=4u l=0.4u ng=2 ; switch, L 0.4u, W 4u, 2 fingers, no dummies, output gate PMOS, drain on out
xhold5 middle5 onb5 hold5 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, ties an off middle node to fb
xholdpd5 hold5 pdb fb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, opens the hold in power-down
xpark5 middle5 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, middle node to vss in power-down

* channel 6
xfront6 in6 on6 middle6 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, front switch, open whenever its gate or vddio is low
xoutn6 out on6 middle6 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, output gate NMOS, drain on out
xoutp6 out onb6 middle6 well sg13_hv_pmos w=4u l=0.4u ng=2 ; switch, L 0.4u, W 4u, 2 fingers, no dummies, output gate PMOS, drain on out
xhold6 middle6 onb6 hold6 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, ties an off middle node to fb
xholdpd6 hold6 pdb fb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, opens the hold in power-down
xpark6 middle6 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, middle node to vss in power-down

* channel 7
xfront7 in7 on7 middle7 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, front switch, open whenever its gate or vddio is low
xoutn7 out on7 middle7 vss sg13_hv_nmos w=4u l=0.45u ng=2 ; switch, L 0.45u, W 4u, 2 fingers, no dummies, output gate NMOS, drain on out
xoutp7 out onb7 middle7 well sg13_hv_pmos w=4u l=0.4u ng=2 ; switch, L 0.4u, W 4u, 2 fingers, no dummies, output gate PMOS, drain on out
xhold7 middle7 onb7 hold7 vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, ties an off middle node to fb
xholdpd7 hold7 pdb fb vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, opens the hold in power-down
xpark7 middle7 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; switch, L 0.45u, W 1u, 1 finger, no dummies, middle node to vss in power-down

* wiring
cwireout out vss 60f ; estimated wire load, 60 fF, output bus to the ota input
cwirefb fb vss 40f ; estimated wire load, 40 fF, pad line back to the holds
.ends mux8
