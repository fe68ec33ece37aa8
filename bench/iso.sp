off-channel isolation at 10 MHz

.include netlist/core.spice
.include netlist/ota.spice
.include netlist/outstage.spice
.include netlist/trimdac.spice
.include netlist/mux8.spice
.include netlist/bias.spice
.include netlist/esd.spice
.options method=gear

vsupply vddio 0 {vdd}

* reference current, sunk by the bench over an estimated 1 pF of wiring
* The sink follows its node down to vss over about 0.1 V, as a real current sink would,
* so the bias sees a source with compliance rather than an ideal current.
biref iref 0 i=10u*tanh(v(iref)/0.05)
ciref iref 0 1p

* select lines at the level shifters' output levels, channel 0 on
von0 on0 0 {vdd}
vonb0 onb0 0 0
von1 on1 0 0
vonb1 onb1 0 {vdd}
von2 on2 0 0
vonb2 onb2 0 {vdd}
von3 on3 0 0
vonb3 onb3 0 {vdd}
von4 on4 0 0
vonb4 onb4 0 {vdd}
von5 on5 0 0
vonb5 onb5 0 {vdd}
von6 on6 0 0
vonb6 onb6 0 {vdd}
von7 on7 0 0
vonb7 onb7 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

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

* sense points, each through 10 kOhm; channel 1 is off and carries the signal
vsense0 sense0 0 0.8
vsense1 sense1 0 dc 0.8 ac 1
vsense2 sense2 0 0.6
vsense3 sense3 0 1.0
vsense4 sense4 0 0.35
vsense5 sense5 0 1.25
vsense6 sense6 0 0.2
vsense7 sense7 0 0.5
rsense0 sense0 in0 10k
rsense1 sense1 in1 10k
rsense2 sense2 in2 10k
rsense3 sense3 in3 10k
rsense4 sense4 in4 10k
rsense5 sense5 in5 10k
rsense6 sense6 in6 10k
rsense7 sense7 in7 10k

* coupling between neighbouring input lines, an estimate
* The input lines are taken to run side by side in Metal2 for 50 um at 1 um spacing. The
* kit's Magic extraction rules give the Metal2 sidewall coupling as 40.981 / (spacing - 0.033)
* aF per um of run, with the spacing in um, so 42.4 aF/um here and 2.1 fF between
* neighbours. The second AC run sets it to zero for comparison.
.param ccouple=2.1f
ccouple01 in0 in1 {ccouple}
ccouple12 in1 in2 {ccouple}
ccouple23 in2 in3 {ccouple}
ccouple34 in3 in4 {ccouple}
ccouple45 in4 in5 {ccouple}
ccouple56 in5 in6 {ccouple}
ccouple67 in6 in7 {ccouple}

* signal path as in the top level, buffer in unity gain through the mux's feedback
xmux in0 in1 in2 in3 in4 in5 in6 in7 muxout pad on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 pd pdb vddio 0 mux8
xcore muxout pad pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio 0 core
xbias iref vbp vcp vbn vcn pd pdb vddio 0 bias
xesd pad vddio 0 esd

* estimated wire loads of the top level
cwirepad pad 0 150f
cwirevbp vbp vddio 100f ; the PMOS gate line runs between vddio shields, as in the top level
cwirevbn vbn 0 80f
cwirepd pd 0 120f
cwirepdb pdb 0 120f

* load: 20 pF and the bond pad, 0.25 pF estimated from the kit's metal figures
cload pad 0 20p
cbondpad pad 0 0.25p

.control
save v(pad) v(muxout) v(sense0) v(sense1)

* Only vectors made before the first analysis can be read from a later plot, so the
* off-channel response is kept in one.
let off_db = 0
op
let pad_dc_v = v(pad)
print pad_dc_v

* The ratio is read only when the buffer holds the selected channel.
if abs(pad_dc_v - 0.8) < 0.01
  ac lin 1 10meg 10meg
  let isolation_db = -db(v(pad) / v(sense1))
  let isolation_muxout_db = -db(v(muxout) / v(sense1))
  let off_db = db(v(pad) / v(sense1))
  print isolation_db isolation_muxout_db

  * on channel, for the off-channel response relative to it
  alter vsense1 acmag = 0
  alter vsense0 acmag = 1
  ac lin 1 10meg 10meg
  let isolation_relative_db = db(v(pad) / v(sense0)) - off_db
  print isolation_relative_db

  * reset restores both stimuli
  alterparam ccouple=0
  reset
  ac lin 1 10meg 10meg
  let isolation_uncoupled_db = -db(v(pad) / v(sense1))
  print isolation_uncoupled_db
else
  echo "pad at $&pad_dc_v V, not at the selected channel's 0.8 V"
end
.endc
.end
