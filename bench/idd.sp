IO supply current, enabled and settled, whole circuit
* Channel 0 at 0.8 V; the current is averaged over 2 us ending 30 us after the supply ramp
* began. It includes the 10 uA reference diode.

.include bench/harness.inc
.include netlist/ctrl.spice
.options method=gear

vvddcore vdd_core 0 pwl(0 0 2u 0 12u {vdd_core})

vsense0 sense0 0 0.8
vsense1 sense1 0 1.4
vsense2 sense2 0 0.6
vsense3 sense3 0 1.0
vsense4 sense4 0 0.35
vsense5 sense5 0 1.25
vsense6 sense6 0 0.2
vsense7 sense7 0 0.5

* pins: reset released at 13.0375 us, en at 13.5375 us, channel 0
vrst rst_pin 0 pwl(0 0 13.0375u 0 13.038u {vdd_core})
ven en_pin 0 pwl(0 0 13.5375u 0 13.538u {vdd_core})
vsel2 sel2_pin 0 0
vsel1 sel1_pin 0 0
vsel0 sel0_pin 0 0

.control
save i(vvddio)
tran 10n 30u 0 2n
meas tran supply avg i(vvddio) from=28u to=30u
let idd_ma = -supply * 1000
print idd_ma
.endc
.end
