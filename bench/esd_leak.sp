pad leakage of the esd devices and off current of the rail clamp in power-down

* fast corner, where leakage is highest
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ff
.temp 125
.param vdd=3.6

.include ../netlist/esd.spice
.include ../netlist/railclamp.spice

vsupply vddio 0 {vdd}
vclamp vddio clamprail 0
xclamp clamprail 0 railclamp

* pad forced at 0, 0.5, 1.0 and 1.5 V, as by a tester; a positive current leaves the pad
vpad0 pad0 0 0
vpad1 pad1 0 0.5
vpad2 pad2 0 1.0
vpad3 pad3 0 1.5
xesd0 pad0 vddio 0 esd
xesd1 pad1 vddio 0 esd
xesd2 pad2 vddio 0 esd
xesd3 pad3 vddio 0 esd

* Nothing here latches, so the operating point is unique.
.control
op
let pad0 = i(vpad0) * 1e9
let pad1 = i(vpad1) * 1e9
let pad2 = i(vpad2) * 1e9
let pad3 = i(vpad3) * 1e9
let worst = pad0
if abs(pad1) > abs(worst)
  let worst = pad1
end
if abs(pad2) > abs(worst)
  let worst = pad2
end
if abs(pad3) > abs(worst)
  let worst = pad3
end
let clampua = i(vclamp) * 1e6
echo "esd_leak_0v_na = $&pad0"
echo "esd_leak_0v5_na = $&pad1"
echo "esd_leak_1v0_na = $&pad2"
echo "esd_leak_1v5_na = $&pad3"
echo "esd_leak_na = $&worst"
echo "railclamp_off_ua = $&clampua"
.endc

.end
