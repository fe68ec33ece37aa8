charge injection of a channel switch, whole circuit
* Channel 0 sits at 0.2 V and channel 1 at 1.4 V, as in the settle deck. For each switch the
* current out of a sense point through its 10 kOhm is integrated from the sel0 edge for 8 us,
* less the current settled over the last 1 us of that window. A positive charge leaves the
* sense point into the macro.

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
save v(sel0_pin) v(sense0) v(in0) v(sense1) v(in1)
tran 5n 38.1u 0 2n

* A failed meas keeps the value that its vector had, so each edge starts at -1 and is checked.
let edge_rise = -1
let edge_fall = -1
let half = 0.5 * vecmax(v(sel0_pin))
meas tran edge_rise when v(sel0_pin)=$&half rise=1
meas tran edge_fall when v(sel0_pin)=$&half fall=1
let found = (edge_rise gt 0) * (edge_fall gt edge_rise)
if found eq 0
  echo "Error: a sel0 edge was not found"
  quit 1
end

let current0 = (v(sense0) - v(in0)) / 10k
let current1 = (v(sense1) - v(in1)) / 10k
let end_rise = edge_rise + 8u
let end_fall = edge_fall + 8u
let settled_rise = edge_rise + 7u
let settled_fall = edge_fall + 7u

* switch to channel 1: channel 1 newly selected, channel 0 released
meas tran total_rise1 integ current1 from=$&edge_rise to=$&end_rise
meas tran total_rise0 integ current0 from=$&edge_rise to=$&end_rise
meas tran rest_rise1 avg current1 from=$&settled_rise to=$&end_rise
meas tran rest_rise0 avg current0 from=$&settled_rise to=$&end_rise

* switch back to channel 0: channel 0 newly selected, channel 1 released
meas tran total_fall0 integ current0 from=$&edge_fall to=$&end_fall
meas tran total_fall1 integ current1 from=$&edge_fall to=$&end_fall
meas tran rest_fall0 avg current0 from=$&settled_fall to=$&end_fall
meas tran rest_fall1 avg current1 from=$&settled_fall to=$&end_fall

let rise_selected_fc = (total_rise1 - rest_rise1 * 8u) * 1e15
let rise_released_fc = (total_rise0 - rest_rise0 * 8u) * 1e15
let fall_selected_fc = (total_fall0 - rest_fall0 * 8u) * 1e15
let fall_released_fc = (total_fall1 - rest_fall1 * 8u) * 1e15
print rise_selected_fc rise_released_fc fall_selected_fc fall_released_fc
let rest_rise_selected_na = rest_rise1 * 1e9
let rest_fall_selected_na = rest_fall0 * 1e9
print rest_rise_selected_na rest_fall_selected_na
.endc
.end
