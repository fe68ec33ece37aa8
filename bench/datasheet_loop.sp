buffer loop gain by double injection, for the datasheet
* The circuit and the sweep are those of bench/loop.sp. The loop is broken between the pad
* and the ota's inverting input with a zero-DC voltage probe and a current probe (Tian), so
* the operating point is the closed loop. The loop gain in dB and its phase are written to
* loop.txt in the run folder.

.include netlist/core.spice
.include netlist/ota.spice
.include netlist/outstage.spice
.include netlist/bias.spice
.include netlist/trimdac.spice
.include netlist/esd.spice

.options method=gear

vsupply vddio 0 {vdd}
* reference current, sunk with a 0.1 V compliance knee as a tester source would
biref iref 0 i = 10u * tanh(v(iref) / 0.1)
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

vsense sense 0 0.8
rsense sense inp 10k
xcore inp inn pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio 0 core
xbias iref vbp vcp vbn vcn pd pdb vddio 0 bias
xesd pad vddio 0 esd

* load: 20 pF, the bond pad (0.25 pF, an estimate from the kit's metal figures) and the pad wire
cload pad 0 20p
cbondpad pad 0 0.25p
cwirepad pad 0 150f

* loop probes
vprobe inn pad dc 0 ac 0
iprobe 0 pad dc 0 ac 0

.control
save v(pad) v(inn) i(vprobe)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g

* voltage injection: tv = -v(pad)/v(inn); current injection: ti = i into pad side / i into inn side
let tv = -ac1.v(pad) / ac1.v(inn)
let iin = -ac2.i(vprobe)
let ti = (1 - iin) / iin
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
settype decibel gain_db
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase_deg

* a failed meas keeps the value that its vector had, so each starts out of range and is checked
let ugf_hz = -1
let phase_at_ugf = -1000
let dc_gain_db = -1000
let phase_180_hz = -1
let gain_at_180 = 1000
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf_hz
meas ac dc_gain_db find gain_db at=10
meas ac phase_180_hz when phase_deg=-180 fall=1
meas ac gain_at_180 find gain_db at=phase_180_hz
if (ugf_hz < 0) | (phase_at_ugf < -999) | (dc_gain_db < -999) | (phase_180_hz < 0) | (gain_at_180 > 999)
  echo "Error: a loop measure found no point"
  quit 1
end
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz / 1e6
let gain_margin_db = -gain_at_180
print pm_deg ugf_mhz dc_gain_db gain_margin_db
.endc
.end
