.subckt bias iref vbp vcp vbn vcn pd pdb vddio vss

* reference diode, sunk by iref
xdiode iref iref vddio vddio sg13_hv_pmos w=19.67u l=4u ng=2 ; gm/id 5, L 4u, W 19.67u, 2 fingers, 2 dummies, 10 uA reference, same density as the tail
xline iref pd vbp vddio sg13_hv_pmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, passes the pmos gate line while enabled, weak so that power-up shares the line charge slowly
xlineoff vbp pdb vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ; switch, L 0.4u, W 2u, pmos gate line to vddio in power-down

* nmos gate line, low-voltage cascode diode
xsrcn nb vbp vddio vddio sg13_hv_pmos w=9.835u l=4u ng=1 ; gm/id 5, L 4u, W 9.835u, 1 finger, 2 dummies, 5 uA into the sink diode
xcasn nb vcn nbx vss sg13_hv_nmos w=25.32u l=1u ng=3 ; gm/id 20, L 1u, W 25.32u, 3 fingers, 2 dummies, replica of the fold cascode
xdiodn nbx nb vss vss sg13_hv_nmos w=28.905u l=6u ng=3 ; gm/id 9 at ff and 125 C, L 6u, W 28.905u, 3 fingers, 2 dummies, replica of the fold sinks
xbn nb pdb vbn vss sg13_hv_nmos w=2u l=0.45u ng=1 ; switch, L 0.45u, W 2u, hands nb to the sinks while enabled
xbnoff vbn pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; switch, L 0.45u, W 2u, sinks off in power-down
xnboff nb pd vss vss sg13_hv_nmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, sink diode to vss in power-down

* nmos cascode gate, tracking the sinks' vdsat
* xtrc works in triode under the cascode replica, so its drop follows the overdrive that
* sets the sinks' vdsat and puts the fold nodes 50 mV to 60 mV above it at every corner.
xsrcc vcn vbp vddio vddio sg13_hv_pmos w=9.835u l=4u ng=1 ; gm/id 5, L 4u, W 9.835u, 1 finger, 2 dummies, 5 uA into the cascode diode
xcasc vcn vcn foldrep vss sg13_hv_nmos w=25.32u l=1u ng=3 ; gm/id 20, L 1u, W 25.32u, 3 fingers, 2 dummies, replica of the fold cascode, sets the cascode gate
xtrc foldrep vcn vss vss sg13_hv_nmos w=2u l=2u ng=1 ; triode, L 2u, W 2u, 1 finger, its drop sets the fold node level
xcnoff vcn pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; switch, L 0.45u, W 2u, cascode gate to vss in power-down

* pmos cascode gate, tracking the mirror sources' vdsat
xtrp toprep vcp vddio vddio sg13_hv_pmos w=4.5u l=3u ng=1 ; triode, L 3u, W 4.5u, 1 finger, its drop sets the mirror sources' headroom
xcasp vcp vcp toprep vddio sg13_hv_pmos w=45.425u l=1u ng=5 ; gm/id 16, L 1u, W 45.425u, 5 fingers, 2 dummies, replica of the mirror cascode, sets its gate
xsinkp vcp vbn vss vss sg13_hv_nmos w=29.475u l=6u ng=3 ; gm/id 9 at ff and 125 C, L 6u, W 29.475u, 3 fingers, 2 dummies, 5 uA out of the cascode diode
xcpoff vcp pdb vddio vddio sg13_hv_pmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, pmos cascode gate to vddio in power-down
.ends
