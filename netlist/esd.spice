.subckt esd pad vddio vss

* discharge diodes
xdiodevdd vddio pad vss diodevdd_4kv ; clamp, diodevdd_4kv, the kit's 4 kV variant, carries a positive zap into vddio and the rail clamp, a few pA reverse at 125 C
xdiodevss vddio pad vss diodevss_4kv ; clamp, diodevss_4kv, the kit's 4 kV variant, carries a negative zap from vss

* local clamps
* The sg13_hv junction model turns linear above its imax of about 2.5 mA, so the diodes carry
* a simulated discharge and these devices only share it. Their width is set by the pad
* leakage budget.
xggnmos pad vss vss vss sg13_hv_nmos w=200u l=0.6u ng=20 ; clamp, L 0.6u, W 200u, 20 fingers, no dummies, gate grounded, L 0.6u for off current at 125 C
xgdpmos pad vddio vddio vddio sg13_hv_pmos w=200u l=0.6u ng=20 ; clamp, L 0.6u, W 200u, 20 fingers, no dummies, gate at vddio, 15 nA off at ff and 125 C with the pad at 0 V
.ends esd
