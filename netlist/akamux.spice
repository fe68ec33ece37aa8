.subckt akamux in0 in1 in2 in3 in4 in5 in6 in7 pad iref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio vss

* core-supply detector
xcoredet vdd_core clear vddio vss coredet

* channel select shifters
xshift0 ch0 on0 onb0 clear vdd_core vddio vss lshift
xshift1 ch1 on1 onb1 clear vdd_core vddio vss lshift
xshift2 ch2 on2 onb2 clear vdd_core vddio vss lshift
xshift3 ch3 on3 onb3 clear vdd_core vddio vss lshift
xshift4 ch4 on4 onb4 clear vdd_core vddio vss lshift
xshift5 ch5 on5 onb5 clear vdd_core vddio vss lshift
xshift6 ch6 on6 onb6 clear vdd_core vddio vss lshift
xshift7 ch7 on7 onb7 clear vdd_core vddio vss lshift

* power-down shifter, out low while disabled
xshiften enable pdb pd clear vdd_core vddio vss lshift

* trim shifters
xshiftt0 trim0 t0 tb0 clear vdd_core vddio vss lshift
xshiftt1 trim1 t1 tb1 clear vdd_core vddio vss lshift
xshiftt2 trim2 t2 tb2 clear vdd_core vddio vss lshift
xshiftt3 trim3 t3 tb3 clear vdd_core vddio vss lshift
xshiftt4 trim4 t4 tb4 clear vdd_core vddio vss lshift
xshiftt5 trim5 t5 tb5 clear vdd_core vddio vss lshift

* signal path
xmux in0 in1 in2 in3 in4 in5 in6 in7 muxout pad on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 pd pdb vddio vss mux8
xcore muxout pad pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio vss core
xbias iref vbp vcp vbn vcn pd pdb vddio vss bias

* pad protection
xesd pad vddio vss esd
xclamp vddio vss railclamp

* estimated wire loads
cwirepad pad vss 150f
* The tail and the trim units copy vbp against vddio, so the PMOS gate line from bias to core
* runs between vddio shields: its wiring then ties it to vddio, and none of it to vss divides
* vddio onto their gates (a 100 fF share to vss cost 6 dB of supply rejection at 1 MHz).
cwirevbp vbp vddio 100f
cwirevbn vbn vss 80f
cwirepd pd vss 120f
cwirepdb pdb vss 120f
.ends
