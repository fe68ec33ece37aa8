supply rejection of the buffer, 10 Hz to 100 MHz, for the datasheet
* The circuit is that of bench/psrr.sp. Each input level is swept twice: over 10 Hz to 100 kHz
* as in the psrr row, and over 10 Hz to 100 MHz for the curve, which is written to
* psrr_LEVEL.txt in the run folder.

.include netlist/core.spice
.include netlist/ota.spice
.include netlist/outstage.spice
.include netlist/bias.spice
.include netlist/trimdac.spice
.include netlist/esd.spice

.options method=gear

vsupply vddio 0 dc {vdd} ac 1
* reference current, sunk with a 0.1 V compliance knee as a tester source would
biref iref 0 i = 10u * tanh(v(iref) / 0.1)
vpd pd 0 0
epdb pdb 0 vddio 0 1

* trim at mid code 100000, bit lines follow vddio as the shifters' outputs do
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
et5 t5 0 vddio 0 1
etb0 tb0 0 vddio 0 1
etb1 tb1 0 vddio 0 1
etb2 tb2 0 vddio 0 1
etb3 tb3 0 vddio 0 1
etb4 tb4 0 vddio 0 1
vtb5 tb5 0 0

vsense sense 0 {level}
rsense sense inp 10k
xcore inp pad pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio 0 core
xbias iref vbp vcp vbn vcn pd pdb vddio 0 bias
xesd pad vddio 0 esd

cload pad 0 20p
cbondpad pad 0 0.25p
cwirepad pad 0 150f

.param level=0.8

.control
set wr_singlescale
set wr_vecnames
save v(pad)
let worst = 1000
let worst_10 = 1000
let worst_100k = 1000
let worst_1meg = 1000
let worst_10meg = 1000
foreach level 0.2 0.8 1.4
  alterparam level = $level
  reset
  ac dec 20 10 100k
  let rejection = -db(v(pad))
  let lowest = vecmin(rejection)
  print lowest
  if lowest < worst
    let worst = lowest
  end

  ac dec 20 10 100meg
  let rejection = -db(v(pad))
  wrdata psrr_{$level}.txt rejection

  * a failed meas keeps the value that its vector had, so each starts at -1000 and is checked
  let at_10 = -1000
  let at_100k = -1000
  let at_1meg = -1000
  let at_10meg = -1000
  meas ac at_10 find rejection at=10
  meas ac at_100k find rejection at=100k
  meas ac at_1meg find rejection at=1meg
  meas ac at_10meg find rejection at=10meg
  if (at_10 < -999) | (at_100k < -999) | (at_1meg < -999) | (at_10meg < -999)
    echo "Error: a rejection measure found no point"
    quit 1
  end
  let worst_10 = min(worst_10, at_10)
  let worst_100k = min(worst_100k, at_100k)
  let worst_1meg = min(worst_1meg, at_1meg)
  let worst_10meg = min(worst_10meg, at_10meg)
end
let psrr_db = worst
let psrr_10hz_db = worst_10
let psrr_100khz_db = worst_100k
let psrr_1mhz_db = worst_1meg
let psrr_10mhz_db = worst_10meg
print psrr_db psrr_10hz_db psrr_100khz_db psrr_1mhz_db psrr_10mhz_db
.endc
.end
