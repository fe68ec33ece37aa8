channel switch settling, whole circuit, for the datasheet
* Channel 0 sits at 0.2 V and channel 1 at 1.4 V. sel0 rises at 20.0375 us and falls at
* 30.0375 us. Each settling time runs from the sel0 edge at the pin to the last 1 mV crossing
* of the pad value read 8 us after that edge. The circuit and the run are those of
* bench/settle.sp, and the pad and sel0 are written to settle.txt in the run folder.

.include bench/harness.inc
.include netlist/ctrl.spice
.options method=gear

vvddcore vdd_core 0 pwl(0 0 2u 0 12u {vdd_core})

vsense0 sense0 0 0.2
vsense1 sense1 0 1.4
vsense2 sense2 0 0.6
vsense3 sense3 0 1.0
vsense4 sense4 0 0.35
vsense5 sense5 0 1.25
vsense6 sense6 0 0.8
vsense7 sense7 0 0.5

* pins: reset released at 13.0375 us, en at 13.5375 us on channel 0, then channel 1 and back
vrst rst_pin 0 pwl(0 0 13.0375u 0 13.038u {vdd_core})
ven en_pin 0 pwl(0 0 13.5375u 0 13.538u {vdd_core})
vsel2 sel2_pin 0 0
vsel1 sel1_pin 0 0
vsel0 sel0_pin 0 pwl(0 0 20.0375u 0 20.038u {vdd_core} 30.0375u {vdd_core} 30.038u 0)

.control
set numdgt=10
save v(pad) v(sel0_pin)
tran 5n 38.1u 0 2n

* A failed meas keeps the value that its vector had, so each starts at -1 and is checked.
let edge_rise = -1
let edge_fall = -1
let final_rise_v = -1
let final_fall_v = -1
let last_rise = -1
let last_fall = -1

* sel0 edges at the pin
let half = 0.5 * vecmax(v(sel0_pin))
meas tran edge_rise when v(sel0_pin)=$&half rise=1
meas tran edge_fall when v(sel0_pin)=$&half fall=1

* pad values 8 us after each edge
let read_rise = edge_rise + 8u
let read_fall = edge_fall + 8u
meas tran final_rise_v find v(pad) at=$&read_rise
meas tran final_fall_v find v(pad) at=$&read_fall

* last 1 mV crossings
let error_rise = abs(v(pad) - final_rise_v)
let error_fall = abs(v(pad) - final_fall_v)
meas tran last_rise when error_rise=1m cross=last from=$&edge_rise to=$&read_rise
meas tran last_fall when error_fall=1m cross=last from=$&edge_fall to=$&read_fall

let found = (edge_rise gt 0) * (edge_fall gt 0) * (final_rise_v gt 0) * (final_fall_v gt 0)
let found = found * (last_rise gt edge_rise) * (last_fall gt edge_fall)
if found eq 0
  echo "Error: a settling measure found no event"
  quit 1
end

let settle_rise_us = (last_rise - edge_rise) * 1e6
let settle_fall_us = (last_fall - edge_fall) * 1e6
let settle_us = settle_rise_us
if settle_fall_us > settle_us
  let settle_us = settle_fall_us
end
print settle_rise_us settle_fall_us settle_us
print final_rise_v final_fall_v
print edge_rise edge_fall

set wr_singlescale
set wr_vecnames
wrdata settle.txt v(pad) v(sel0_pin)
.endc
.end
