.subckt outstage pgate ngate fold2 out vbp vbn vabp vabn pd pdb vddio vss

* output devices
xoutp out pgate vddio vddio sg13_hv_pmos w=43.325u l=0.6u ng=5 ; gm/id 10, L 0.6u, W 43.325u, 5 fingers, 2 dummies, class-ab source side
xoutn out ngate vss vss sg13_hv_nmos w=159.44u l=0.6u ng=16 ; gm/id 17.5 at ff and 125 C, L 0.6u, W 159.44u, 16 fingers, 2 dummies, class-ab sink side

* class-ab bias, replicas of the output devices
xrepp rp rp vddio vddio sg13_hv_pmos w=7.435u l=0.6u ng=1 ; gm/id 10.4, L 0.6u, W 7.435u, 1 finger, 2 dummies, replica of xoutp
xrepab vabp vabp rp rp sg13_hv_pmos w=10.99u l=1u ng=1 ; gm/id 9.8, L 1u, W 10.99u, 1 finger, 2 dummies, replica of xabp
xsinkab vabp vbn vss vss sg13_hv_nmos w=29.475u l=6u ng=3 ; gm/id 9 at ff and 125 C, L 6u, W 29.475u, 3 fingers, 2 dummies, 5 uA for vabp, copies the fold sinks
xrepn rn rn vss vss sg13_hv_nmos w=28.05u l=0.6u ng=3 ; gm/id 17.9 at ff and 125 C, L 0.6u, W 28.05u, 3 fingers, 2 dummies, replica of xoutn
xrepnab vabn vabn rn vss sg13_hv_nmos w=3.335u l=1u ng=1 ; gm/id 10.4, L 1u, W 3.335u, 1 finger, 2 dummies, replica of xabn
xsrcab vabn vbp vddio vddio sg13_hv_pmos w=9.835u l=4u ng=1 ; gm/id 5, L 4u, W 9.835u, 1 finger, 2 dummies, 5 uA for vabn

* compensation, all of it to the vss-referenced cascode source
xcc out fold2 cap_cmim w=50u l=50u ; cc 3.7 pF, returned to the nmos cascode source for supply rejection

* direct miller capacitance
* It bounds the output slew while a rising step drives the output gates, so fold2 never has to
* sink more Miller current through xcc than the sinks leave it.
xcm out ngate cap_cmim w=11u l=11u ; cm 0.18 pF, to the vss-referenced output nmos gate

* power-down
xpdp pgate pdb vddio vddio sg13_hv_pmos w=2u l=0.4u ng=1 ; switch, L 0.4u, W 2u, output pmos off in power-down
xpdn ngate pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; switch, L 0.45u, W 2u, output nmos off in power-down
xabpoff vabp pdb vddio vddio sg13_hv_pmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, class-ab pmos gate to vddio in power-down
xabnoff vabn pd vss vss sg13_hv_nmos w=1u l=2u ng=1 ; switch, L 2u, W 1u, class-ab nmos gate to vss in power-down
.ends
