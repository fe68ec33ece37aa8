core step in unity gain
* A 1.2 V step with 5 ns edges reaches the core's input through 10 kOhm; the pad drives
* 20 pF, the bond pad (0.25 pF, an estimate from the kit's metal figures) and its wire.
* Settling runs from each edge to the last 1 mV crossing of the value read 8 us later.

.include netlist/core.spice
.include netlist/ota.spice
.include netlist/outstage.spice
.include netlist/bias.spice
.include netlist/trimdac.spice
.include netlist/esd.spice

.options method=gear

vsupply vddio 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* reference current, sunk with a 0.1 V compliance knee as a tester source would
biref iref 0 i = 10u * tanh(v(iref) / 0.1)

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

vsense sense 0 pwl(0 0.2 2u 0.2 2.005u 1.4 12u 1.4 12.005u 0.2)
rsense sense inp 10k
xcore inp pad pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio 0 core
xbias iref vbp vcp vbn vcn pd pdb vddio 0 bias
xesd pad vddio 0 esd

cload pad 0 20p
cbondpad pad 0 0.25p
cwirepad pad 0 150f

.control
save v(pad)
tran 2n 20.005u
meas tran rise_final find v(pad) at=10u
meas tran fall_final find v(pad) at=20u
let rise_error = abs(v(pad) - rise_final)
let fall_error = abs(v(pad) - fall_final)
meas tran rise_end when rise_error=1m cross=last from=2u to=10u
meas tran fall_end when fall_error=1m cross=last from=12u to=20u
meas tran rise_peak max v(pad) from=2u to=10u
meas tran fall_dip min v(pad) from=12u to=20u
let step_rise_us = (rise_end - 2u) * 1e6
let step_fall_us = (fall_end - 12u) * 1e6
let step_us = max(step_rise_us, step_fall_us)
let overshoot_mv = (rise_peak - rise_final) * 1000
let undershoot_mv = (fall_final - fall_dip) * 1000
print rise_final fall_final overshoot_mv undershoot_mv step_rise_us step_fall_us step_us
.endc
.end
