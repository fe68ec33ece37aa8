channel scan through the control logic, whole circuit
* Every channel is selected once, in the order 5 2 7 0 3 6 1 4. Channel 5 is selected before
* en rises at 13.5375 us, and each later channel 2.5 us after the one before, from 18.0375 us.
* Each pad value is read at the rising edge of ready that follows its selection. The logic is
* build/ctrl_gates.v, the netlist that the flow places, in Verilator through d_cosim.

.include bench/harness.inc
.include build/ctrl_cosim.spice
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

* pins: reset released at 13.0375 us, en at 13.5375 us
vrst rst_pin 0 pwl(0 0 13.0375u 0 13.038u {vdd_core})
ven en_pin 0 pwl(0 0 13.5375u 0 13.538u {vdd_core})
vsel2 sel2_pin 0 pwl(0 0 12.5375u 0 12.538u {vdd_core} 18.0375u {vdd_core} 18.038u 0 20.5375u 0
+ 20.538u {vdd_core} 23.0375u {vdd_core} 23.038u 0 28.0375u 0 28.038u {vdd_core} 30.5375u {vdd_core}
+ 30.538u 0 33.0375u 0 33.038u {vdd_core})
vsel1 sel1_pin 0 pwl(0 0 18.0375u 0 18.038u {vdd_core} 23.0375u {vdd_core} 23.038u 0 25.5375u 0
+ 25.538u {vdd_core} 30.5375u {vdd_core} 30.538u 0)
vsel0 sel0_pin 0 pwl(0 0 12.5375u 0 12.538u {vdd_core} 18.0375u {vdd_core} 18.038u 0 20.5375u 0
+ 20.538u {vdd_core} 23.0375u {vdd_core} 23.038u 0 25.5375u 0 25.538u {vdd_core} 28.0375u {vdd_core}
+ 28.038u 0 30.5375u 0 30.538u {vdd_core} 33.0375u {vdd_core} 33.038u 0)

.control
set numdgt=10
save v(pad) v(ready) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7)
tran 5n 35.3u 0 2n

* A failed meas keeps the value that its vector had, so each starts at -1 and is checked.
let ready1 = -1
let ready2 = -1
let ready3 = -1
let ready4 = -1
let ready5 = -1
let ready6 = -1
let ready7 = -1
let ready8 = -1

* ready edges, one for each selection
let half = 0.5 * vecmax(v(ready))
meas tran ready1 when v(ready)=$&half rise=1
meas tran ready2 when v(ready)=$&half rise=2
meas tran ready3 when v(ready)=$&half rise=3
meas tran ready4 when v(ready)=$&half rise=4
meas tran ready5 when v(ready)=$&half rise=5
meas tran ready6 when v(ready)=$&half rise=6
meas tran ready7 when v(ready)=$&half rise=7
meas tran ready8 when v(ready)=$&half rise=8

* every edge must fall between its own selection and the next
let found = (ready1 gt 13.5375u) * (ready1 lt 18.0375u) * (ready2 gt 18.0375u) * (ready2 lt 20.5375u)
let found = found * (ready3 gt 20.5375u) * (ready3 lt 23.0375u) * (ready4 gt 23.0375u) * (ready4 lt 25.5375u)
let found = found * (ready5 gt 25.5375u) * (ready5 lt 28.0375u) * (ready6 gt 28.0375u) * (ready6 lt 30.5375u)
let found = found * (ready7 gt 30.5375u) * (ready7 lt 33.0375u) * (ready8 gt 33.0375u) * (ready8 lt 35.3u)
if found eq 0
  echo "Error: ready did not rise once after each selection"
  quit 1
end

* pad and channel at each edge
meas tran pad_v_5 find v(pad) at=$&ready1
meas tran pad_v_2 find v(pad) at=$&ready2
meas tran pad_v_7 find v(pad) at=$&ready3
meas tran pad_v_0 find v(pad) at=$&ready4
meas tran pad_v_3 find v(pad) at=$&ready5
meas tran pad_v_6 find v(pad) at=$&ready6
meas tran pad_v_1 find v(pad) at=$&ready7
meas tran pad_v_4 find v(pad) at=$&ready8
meas tran level5 find v(sense5) at=$&ready1
meas tran level2 find v(sense2) at=$&ready2
meas tran level7 find v(sense7) at=$&ready3
meas tran level0 find v(sense0) at=$&ready4
meas tran level3 find v(sense3) at=$&ready5
meas tran level6 find v(sense6) at=$&ready6
meas tran level1 find v(sense1) at=$&ready7
meas tran level4 find v(sense4) at=$&ready8
print pad_v_0 pad_v_1 pad_v_2 pad_v_3 pad_v_4 pad_v_5 pad_v_6 pad_v_7

* worst error, signed, largest magnitude
let error0 = (pad_v_0 - level0) * 1000
let error1 = (pad_v_1 - level1) * 1000
let error2 = (pad_v_2 - level2) * 1000
let error3 = (pad_v_3 - level3) * 1000
let error4 = (pad_v_4 - level4) * 1000
let error5 = (pad_v_5 - level5) * 1000
let error6 = (pad_v_6 - level6) * 1000
let error7 = (pad_v_7 - level7) * 1000
let worst_error_mv = error0
if abs(error1) > abs(worst_error_mv)
  let worst_error_mv = error1
end
if abs(error2) > abs(worst_error_mv)
  let worst_error_mv = error2
end
if abs(error3) > abs(worst_error_mv)
  let worst_error_mv = error3
end
if abs(error4) > abs(worst_error_mv)
  let worst_error_mv = error4
end
if abs(error5) > abs(worst_error_mv)
  let worst_error_mv = error5
end
if abs(error6) > abs(worst_error_mv)
  let worst_error_mv = error6
end
if abs(error7) > abs(worst_error_mv)
  let worst_error_mv = error7
end
print worst_error_mv
.endc
.end
