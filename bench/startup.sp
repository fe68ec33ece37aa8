start-up with the core supply absent, ramping and dropping, whole circuit
* vddio ramps in 10 us with vdd_core at 0 V, vdd_core ramps slowly from 20 us to 120 us with en
* low, then drops from 130 us to 140 us. The sense points are live and unequal from the start,
* and every shifter latch starts in the on state, so only the core-supply detector keeps the
* channels open.

.include bench/harness.inc
.include netlist/ctrl.spice
.options method=gear

vvddcore vdd_core 0 pwl(0 0 20u 0 120u {vdd_core} 130u {vdd_core} 140u 0)

vsense0 sense0 0 0.8
vsense1 sense1 0 1.4
vsense2 sense2 0 0.6
vsense3 sense3 0 1.0
vsense4 sense4 0 0.35
vsense5 sense5 0 1.25
vsense6 sense6 0 0.2
vsense7 sense7 0 0.5

* pins: reset released once the core is up, en held low throughout
vrst rst_pin 0 pwl(0 0 122.0375u 0 122.038u {vdd_core} 130u {vdd_core} 140u 0)
ven en_pin 0 0
vsel2 sel2_pin 0 0
vsel1 sel1_pin 0 0
vsel0 sel0_pin 0 0

* shifter latches preset on
.ic v(xdut.xshift0.latch)=0.5 v(xdut.xshift0.latchb)=0 v(xdut.xshift1.latch)=0.5 v(xdut.xshift1.latchb)=0
.ic v(xdut.xshift2.latch)=0.5 v(xdut.xshift2.latchb)=0 v(xdut.xshift3.latch)=0.5 v(xdut.xshift3.latchb)=0
.ic v(xdut.xshift4.latch)=0.5 v(xdut.xshift4.latchb)=0 v(xdut.xshift5.latch)=0.5 v(xdut.xshift5.latchb)=0
.ic v(xdut.xshift6.latch)=0.5 v(xdut.xshift6.latchb)=0 v(xdut.xshift7.latch)=0.5 v(xdut.xshift7.latchb)=0
.ic v(xdut.xshiften.latch)=0.5 v(xdut.xshiften.latchb)=0
.ic v(xdut.xshiftt0.latch)=0.5 v(xdut.xshiftt0.latchb)=0 v(xdut.xshiftt1.latch)=0.5 v(xdut.xshiftt1.latchb)=0
.ic v(xdut.xshiftt2.latch)=0.5 v(xdut.xshiftt2.latchb)=0 v(xdut.xshiftt3.latch)=0.5 v(xdut.xshiftt3.latchb)=0
.ic v(xdut.xshiftt4.latch)=0.5 v(xdut.xshiftt4.latchb)=0 v(xdut.xshiftt5.latch)=0.5 v(xdut.xshiftt5.latchb)=0

.control
save i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7)
* en and sel stay still, so steps of up to 50 ns (decks that move them hold 2 ns, see bench/harness.inc)
tran 20n 160u 0 50n
meas tran high0 max i(vsense0)
meas tran low0 min i(vsense0)
let sense_current_ua = high0 * 1e6
print sense_current_ua
let sense_current_ua = low0 * 1e6
print sense_current_ua
meas tran high1 max i(vsense1)
meas tran low1 min i(vsense1)
let sense_current_ua = high1 * 1e6
print sense_current_ua
let sense_current_ua = low1 * 1e6
print sense_current_ua
meas tran high2 max i(vsense2)
meas tran low2 min i(vsense2)
let sense_current_ua = high2 * 1e6
print sense_current_ua
let sense_current_ua = low2 * 1e6
print sense_current_ua
meas tran high3 max i(vsense3)
meas tran low3 min i(vsense3)
let sense_current_ua = high3 * 1e6
print sense_current_ua
let sense_current_ua = low3 * 1e6
print sense_current_ua
meas tran high4 max i(vsense4)
meas tran low4 min i(vsense4)
let sense_current_ua = high4 * 1e6
print sense_current_ua
let sense_current_ua = low4 * 1e6
print sense_current_ua
meas tran high5 max i(vsense5)
meas tran low5 min i(vsense5)
let sense_current_ua = high5 * 1e6
print sense_current_ua
let sense_current_ua = low5 * 1e6
print sense_current_ua
meas tran high6 max i(vsense6)
meas tran low6 min i(vsense6)
let sense_current_ua = high6 * 1e6
print sense_current_ua
let sense_current_ua = low6 * 1e6
print sense_current_ua
meas tran high7 max i(vsense7)
meas tran low7 min i(vsense7)
let sense_current_ua = high7 * 1e6
print sense_current_ua
let sense_current_ua = low7 * 1e6
print sense_current_ua
.endc
.end
