supply rejection through the mux, whole macro
* vddio carries the AC stimulus into every block of the macro, so the select lines, the
* on-switch gates and the pair's well all couple it into the 10 kOhm-driven input of channel 0.

.include netlist/akamux.spice
.options method=gear

vsupply vddio 0 dc {vdd} ac 1
vcore vdd_core 0 {vdd_core}

* reference current, sunk with a 0.1 V compliance knee as a tester source would
biref iref 0 i = 10u * tanh(v(iref) / 0.1)

* core-side pins through the logic's output buffers, channel 0 selected
xbufch0 ch0 vdd_core vdd_core 0 sg13g2_buf_1
xbufch1 ch1 0 vdd_core 0 sg13g2_buf_1
xbufch2 ch2 0 vdd_core 0 sg13g2_buf_1
xbufch3 ch3 0 vdd_core 0 sg13g2_buf_1
xbufch4 ch4 0 vdd_core 0 sg13g2_buf_1
xbufch5 ch5 0 vdd_core 0 sg13g2_buf_1
xbufch6 ch6 0 vdd_core 0 sg13g2_buf_1
xbufch7 ch7 0 vdd_core 0 sg13g2_buf_1
xbufen enable vdd_core vdd_core 0 sg13g2_buf_1

* trim pins at mid code 100000
xbuftrim0 trim0 0 vdd_core 0 sg13g2_buf_1
xbuftrim1 trim1 0 vdd_core 0 sg13g2_buf_1
xbuftrim2 trim2 0 vdd_core 0 sg13g2_buf_1
xbuftrim3 trim3 0 vdd_core 0 sg13g2_buf_1
xbuftrim4 trim4 0 vdd_core 0 sg13g2_buf_1
xbuftrim5 trim5 vdd_core vdd_core 0 sg13g2_buf_1

* sense points, each through 10 kOhm
vsense0 sense0 0 0.8
vsense1 sense1 0 1.3
vsense2 sense2 0 0.3
vsense3 sense3 0 1.1
vsense4 sense4 0 0.5
vsense5 sense5 0 0.9
vsense6 sense6 0 0.7
vsense7 sense7 0 1.2
rsense0 sense0 in0 10k
rsense1 sense1 in1 10k
rsense2 sense2 in2 10k
rsense3 sense3 in3 10k
rsense4 sense4 in4 10k
rsense5 sense5 in5 10k
rsense6 sense6 in6 10k
rsense7 sense7 in7 10k

xdut in0 in1 in2 in3 in4 in5 in6 in7 pad iref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio 0 akamux

* load: 20 pF and the bond pad, 0.25 pF estimated from the kit's metal figures
cload pad 0 20p
cbondpad pad 0 0.25p

* Newton steps are damped, because without it the operating point at ss, 27 C and 1.4 V
* did not converge.
.options nodedamping

.control
* A failed operating point must stop the run. ngspice would otherwise fall back to a 10 us
* transient, which leaves the pair's 40 us well filter far from its DC level.
optran 1 1 1 0 10u 0

set wr_singlescale
set wr_vecnames
save v(pad) v(vddio) v(xdut.xcore.wellq) v(xdut.clear)
save v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7)
save v(xdut.onb0) v(xdut.onb1) v(xdut.onb2) v(xdut.onb3) v(xdut.onb4) v(xdut.onb5) v(xdut.onb6) v(xdut.onb7)
save v(xdut.pd) v(xdut.pdb) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
save v(xdut.tb0) v(xdut.tb1) v(xdut.tb2) v(xdut.tb3) v(xdut.tb4) v(xdut.tb5)
let held = 1
let worst = 1000
let worst_10 = 1000
let worst_1meg = 1000
let worst_10meg = 1000
let drop = -1000
let corner = -1
foreach level 0.2 0.8 1.4
  alter vsense0 dc = $level
  op

  * every shifter output at its rail, the pad at the selected level
  let stray = abs(v(xdut.clear))
  foreach node on0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 pdb t5 tb0 tb1 tb2 tb3 tb4
    let stray = max(stray, abs(v(vddio) - v(xdut.$node)))
  end
  foreach node onb0 on1 on2 on3 on4 on5 on6 on7 pd t0 t1 t2 t3 t4 tb5
    let stray = max(stray, abs(v(xdut.$node)))
  end
  let pad_error_mv = 1000 * (v(pad) - $level)
  print stray pad_error_mv
  if (stray > 0.1) | (abs(pad_error_mv) > 10)
    echo "Error: at $level V a shifter or the pad is away from its level"
    let held = 0
  end
  let drop = max(drop, 1000 * (v(vddio) - v(xdut.xcore.wellq)))

  * A failed meas keeps the value that its vector had, so each starts out of range and is
  * checked. The sweep's 100 kHz point lands a rounding error above to=100k, so the band
  * edge is read on its own.
  * the sweep is also the datasheet's curve
  ac dec 50 10 100meg
  let rejection = -db(v(pad))
  wrdata psrr_{$level}.txt rejection
  let well = db(v(xdut.xcore.wellq))
  let knee = well[0] - 3
  let lowest = -1000
  let edge = -1000
  let at_10 = -1000
  let at_1meg = -1000
  let at_10meg = -1000
  let well_corner = -1
  meas ac lowest min rejection from=10 to=100k
  meas ac edge find rejection at=100k
  meas ac at_10 find rejection at=10
  meas ac at_1meg find rejection at=1meg
  meas ac at_10meg find rejection at=10meg
  meas ac well_corner when well=$&knee fall=1
  if (lowest < -999) | (edge < -999) | (at_10 < -999) | (at_1meg < -999) | (at_10meg < -999) | (well_corner < 0)
    echo "Error: at $level V a measure found no point"
    let held = 0
  end
  let worst = min(worst, min(lowest, edge))
  let worst_10 = min(worst_10, at_10)
  let worst_1meg = min(worst_1meg, at_1meg)
  let worst_10meg = min(worst_10meg, at_10meg)
  let corner = max(corner, well_corner)
end

if held
  let psrr_mux_db = worst
  let psrr_10hz_db = worst_10
  let psrr_1mhz_db = worst_1meg
  let psrr_10mhz_db = worst_10meg
  let well_drop_mv = drop
  let well_corner_khz = corner / 1000
  print psrr_mux_db psrr_1mhz_db psrr_10hz_db psrr_10mhz_db well_drop_mv well_corner_khz
end
.endc
.end
