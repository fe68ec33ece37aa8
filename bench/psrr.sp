supply rejection of the buffer
* vddio carries the AC stimulus; the worst of 10 Hz to 100 kHz is printed for each
* input level. A second pass opens the loop for AC (the inverting input keeps its DC level
* through lfb and cfb) and prints the open-loop path from vddio to the pad at 100 kHz.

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
xcore inp fb pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio 0 core
xbias iref vbp vcp vbn vcn pd pdb vddio 0 bias
xesd pad vddio 0 esd

cload pad 0 20p
cbondpad pad 0 0.25p
cwirepad pad 0 150f

* feedback, closed for the first pass
lfb pad fb 1n
cfb fb 0 1e-18

.param level=0.8

.control
save v(pad)
let worst = 1000
let path = -1000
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
end

* open loop for AC; reset restores the elements, so they are altered after it
foreach level 0.2 0.8 1.4
  alterparam level = $level
  reset
  alter lfb = 1e9
  alter cfb = 1
  ac lin 1 100k 100k
  let gain = vecmax(db(v(pad)))
  print gain
  if gain > path
    let path = gain
  end
end
let psrr_db = worst
let supply_path_db = path
print psrr_db supply_path_db
.endc
.end
