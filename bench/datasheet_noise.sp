output noise of the buffer, for the datasheet
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is
* an estimate from small-signal noise at the operating point, enabled, channel 0 selected at
* 0.8 V, trim at mid code. The macro's path (mux8 with channel 0 on, core, bias, esd) and a
* second copy without the mux are solved side by side. The 10 kOhm sources are noiseless except
* in the last run, which adds the sense point's own thermal noise.

.include netlist/mux8.spice
.include netlist/core.spice
.include netlist/ota.spice
.include netlist/outstage.spice
.include netlist/bias.spice
.include netlist/trimdac.spice
.include netlist/esd.spice

* KLU gives no noise analysis, and this line follows the configuration's options
.options sparse method=gear

vsupply vddio 0 {vdd}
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

* macro path: sense points through 10 kOhm, mux, core
vsense0 sense0 0 dc 0.8 ac 1
vsense1 sense1 0 1.4
vsense2 sense2 0 0.6
vsense3 sense3 0 1.0
vsense4 sense4 0 0.35
vsense5 sense5 0 1.25
vsense6 sense6 0 0.2
vsense7 sense7 0 0.5
rsense0 sense0 in0 10k noisy=0
rsense1 sense1 in1 10k noisy=0
rsense2 sense2 in2 10k noisy=0
rsense3 sense3 in3 10k noisy=0
rsense4 sense4 in4 10k noisy=0
rsense5 sense5 in5 10k noisy=0
rsense6 sense6 in6 10k noisy=0
rsense7 sense7 in7 10k noisy=0
* reference current, sunk with a 0.1 V compliance knee; the behavioural sink is noiseless
biref iref 0 i = 10u * tanh(v(iref) / 0.1)
xmux in0 in1 in2 in3 in4 in5 in6 in7 muxout pad on0 on1 on2 on3 on4 on5 on6 on7
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 pd pdb vddio 0 mux8
xcore muxout pad pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio 0 core
xbias iref vbp vcp vbn vcn pd pdb vddio 0 bias
xesd pad vddio 0 esd
cload pad 0 20p
cbondpad pad 0 0.25p
cwirepad pad 0 150f

* the same buffer driven straight through 10 kOhm, without the mux
vsensedirect sensedirect 0 dc 0.8 ac 1
rsensedirect sensedirect inpdirect 10k noisy=0
birefdirect irefdirect 0 i = 10u * tanh(v(irefdirect) / 0.1)
xcoredirect inpdirect paddirect paddirect vbpdirect vcpdirect vbndirect vcndirect pd pdb
+ t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vddio 0 core
xbiasdirect irefdirect vbpdirect vcpdirect vbndirect vcndirect pd pdb vddio 0 bias
xesddirect paddirect vddio 0 esd
cloaddirect paddirect 0 20p
cbondpaddirect paddirect 0 0.25p
cwirepaddirect paddirect 0 150f

* resistor noise check: the kit's rppd and rhigh against an ideal 10 kOhm, each carrying 1 uA
icheckpoly 0 checkpoly dc 1u
xcheckpoly checkpoly 0 0 rppd w=0.5u l=20u
icheckhigh 0 checkhigh dc 1u
xcheckhigh checkhigh 0 0 rhigh w=0.5u l=20u
icheckideal 0 checkideal dc 1u
rcheckideal checkideal 0 10k

.control
set wr_singlescale
set wr_vecnames

* Each analysis makes new plots, so every figure is printed where it is made and kept as a
* variable for the checks at the end. A dec sweep leaves the integral as the current plot and
* its spectrum as the one before.

* macro path: the integral and its spectrum, then spot densities
noise v(pad) vsense0 dec 20 10 10meg 1
let noise_total_uv = onoise_total * 1e6
print noise_total_uv
set total = $&noise_total_uv
* channel noise of the on switch's output gate, its NMOS and its PMOS, from the summary
let mux_nmos_channel_uv = onoise_total_n.xmux.xoutn0.nsg13_hv_nmos_idid * 1e6
let mux_pmos_channel_uv = onoise_total_n.xmux.xoutp0.nsg13_hv_pmos_idid * 1e6
print mux_nmos_channel_uv mux_pmos_channel_uv
setplot previous
wrdata noise.txt onoise_spectrum
noise v(pad) vsense0 lin 1 1k 1k
let noise_1khz_nv = onoise_spectrum * 1e9
print noise_1khz_nv
set spot_1k = $&noise_1khz_nv
noise v(pad) vsense0 lin 1 100k 100k
let noise_100khz_nv = onoise_spectrum * 1e9
print noise_100khz_nv
set spot_100k = $&noise_100khz_nv

* without the mux
noise v(paddirect) vsensedirect dec 20 10 10meg
let noise_direct_total_uv = onoise_total * 1e6
print noise_direct_total_uv
set direct_total = $&noise_direct_total_uv
setplot previous
wrdata noise_direct.txt onoise_spectrum
noise v(paddirect) vsensedirect lin 1 1k 1k
let noise_direct_1khz_nv = onoise_spectrum * 1e9
print noise_direct_1khz_nv
set direct_1k = $&noise_direct_1khz_nv
noise v(paddirect) vsensedirect lin 1 100k 100k
let noise_direct_100khz_nv = onoise_spectrum * 1e9
print noise_direct_100khz_nv
set direct_100k = $&noise_direct_100khz_nv

* macro path with the sense point's own 10 kOhm
alter rsense0 noisy=1
noise v(pad) vsense0 dec 20 10 10meg
let noise_source_total_uv = onoise_total * 1e6
print noise_source_total_uv
set source_total = $&noise_source_total_uv

* resistor check: the squared density ratio, scaled by the resistances, is 1 for a thermal resistor
op
let poly_ohm = v(checkpoly) / 1u
set poly_ohm = $&poly_ohm
let high_ohm = v(checkhigh) / 1u
set high_ohm = $&high_ohm
noise v(checkpoly) vsense0 lin 1 1meg 1meg
let density = onoise_spectrum
set poly_density = $&density
noise v(checkideal) vsense0 lin 1 1meg 1meg
let rppd_noise_ratio = ($poly_density / onoise_spectrum)^2 * 10k / $poly_ohm
print rppd_noise_ratio
set rppd_ratio = $&rppd_noise_ratio
set ideal_density = $&onoise_spectrum
noise v(checkhigh) vsense0 lin 1 1meg 1meg
let rhigh_noise_ratio = (onoise_spectrum / $ideal_density)^2 * 10k / $high_ohm
print rhigh_noise_ratio

let valid = ($total gt 0) * ($spot_1k gt 0) * ($spot_100k gt 0) * ($source_total gt 0)
let valid = valid * ($direct_total gt 0) * ($direct_1k gt 0) * ($direct_100k gt 0)
let valid = valid * ($rppd_ratio gt 0) * (rhigh_noise_ratio gt 0)
if valid eq 0
  echo "Error: a noise figure is not positive"
  quit 1
end
.endc
.end
