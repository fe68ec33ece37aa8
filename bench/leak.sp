pad leakage in power-down, whole circuit
* en stays low, so the macro is in power-down from the supply ramp on. The pad is forced by
* the tester at 0, 0.5, 1.0 and 1.5 V, 10 us each; a positive figure is current into the pad.

.include bench/harness.inc
.include netlist/ctrl.spice
.options method=gear

vvddcore vdd_core 0 pwl(0 0 2u 0 12u {vdd_core})

* pad forced by the tester through 1 Ohm
vforce force 0 pwl(0 0 30u 0 30.1u 0.5 40u 0.5 40.1u 1.0 50u 1.0 50.1u 1.5)
rforce force pad 1

vsense0 sense0 0 0.8
vsense1 sense1 0 1.4
vsense2 sense2 0 0.6
vsense3 sense3 0 1.0
vsense4 sense4 0 0.35
vsense5 sense5 0 1.25
vsense6 sense6 0 0.2
vsense7 sense7 0 0.5

* pins: reset released, en held low
vrst rst_pin 0 pwl(0 0 13.0375u 0 13.038u {vdd_core})
ven en_pin 0 0
vsel2 sel2_pin 0 0
vsel1 sel1_pin 0 0
vsel0 sel0_pin 0 0

.control
save i(vforce)
* en and sel stay still, so steps of up to 50 ns (decks that move them hold 2 ns, see bench/harness.inc)
tran 10n 60u 0 50n
meas tran force0 avg i(vforce) from=28u to=30u
meas tran force1 avg i(vforce) from=38u to=40u
meas tran force2 avg i(vforce) from=48u to=50u
meas tran force3 avg i(vforce) from=58u to=60u
let pad_leak_na = -force0 * 1e9
print pad_leak_na
let pad_leak_na = -force1 * 1e9
print pad_leak_na
let pad_leak_na = -force2 * 1e9
print pad_leak_na
let pad_leak_na = -force3 * 1e9
print pad_leak_na
.endc
.end
