pad leakage in power-down, whole circuit
* en stays low, so the macro is in power-down from the supply ramp on. The pad is forced by
* the tester at 0, 0.5, 1.0 and 1.5 V, 10 us each; a positive figure is current into the pad.

.include netlist/akamux.spice
.include netlist/core.spice
.options method=gear reltol=1e-4 klu vntol=1e-5 abstol=1e-10

* supplies and the reference current, sunk by the bench over an estimated 1 pF of wiring
vvddio vddio 0 pwl(0 0 10u {vdd})
vvddcore vdd_core 0 pwl(0 0 2u 0 12u {vdd_core})
iiref iref 0 pwl(0 0 10u 10u)
ciref iref 0 1p

* control logic in Icarus
* The 20 MHz clock is a sinusoid between the core rails into the logic's input bridge. A
* source with corners would cut the timestep of the whole macro at every clock edge.
vclk clk_pin 0 sin({0.5*vdd_core} {0.5*vdd_core} 20meg 0 0 -90)
rclk clk_pin clk 1k
* An input between in_low and in_high reaches Icarus as x, and 0 to x to 1 makes two
* rising edges, so the input bridges switch at one threshold.
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"]
.model core_in adc_bridge in_low={0.5*vdd_core} in_high={0.5*vdd_core} rise_delay=100p fall_delay=100p
.model core_out dac_bridge out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=1n t_fall=1n
rrst rst_pin rst_n 1k
ren en_pin en 1k
rsel2 sel2_pin sel2 1k
rsel1 sel1_pin sel1 1k
rsel0 sel0_pin sel0 1k
crst rst_n 0 5f
cen en 0 5f
csel2 sel2 0 5f
csel1 sel1 0 5f
csel0 sel0 0 5f
ainputs [clk rst_n en sel2 sel1 sel0] [clk_d rst_d en_d sel2_d sel1_d sel0_d] core_in
alogic [clk_d rst_d en_d sel2_d sel1_d sel0_d] [ch7_d ch6_d ch5_d ch4_d ch3_d ch2_d ch1_d ch0_d enable_d ready_d] ctrl_logic
aoutputs [ch7_d ch6_d ch5_d ch4_d ch3_d ch2_d ch1_d ch0_d enable_d ready_d] [ch7_a ch6_a ch5_a ch4_a ch3_a ch2_a ch1_a ch0_a enable_a ready_a] core_out

* the logic's output buffers
xbufch0 ch0 ch0_a vdd_core 0 sg13g2_buf_1
xbufch1 ch1 ch1_a vdd_core 0 sg13g2_buf_1
xbufch2 ch2 ch2_a vdd_core 0 sg13g2_buf_1
xbufch3 ch3 ch3_a vdd_core 0 sg13g2_buf_1
xbufch4 ch4 ch4_a vdd_core 0 sg13g2_buf_1
xbufch5 ch5 ch5_a vdd_core 0 sg13g2_buf_1
xbufch6 ch6 ch6_a vdd_core 0 sg13g2_buf_1
xbufch7 ch7 ch7_a vdd_core 0 sg13g2_buf_1
xbufen enable enable_a vdd_core 0 sg13g2_buf_1
xbufready ready ready_a vdd_core 0 sg13g2_buf_1
cready ready 0 20f

* trim pins at mid code 100000
xbuftrim0 trim0 0 vdd_core 0 sg13g2_buf_1
xbuftrim1 trim1 0 vdd_core 0 sg13g2_buf_1
xbuftrim2 trim2 0 vdd_core 0 sg13g2_buf_1
xbuftrim3 trim3 0 vdd_core 0 sg13g2_buf_1
xbuftrim4 trim4 0 vdd_core 0 sg13g2_buf_1
xbuftrim5 trim5 vdd_core vdd_core 0 sg13g2_buf_1

* sense points, each through 10 kOhm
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
vforce force 0 pwl(0 0 30u 0 30.1u 0.5 40u 0.5 40.1u 1.0 50u 1.0 50.1u 1.5)
rforce force pad 1
cbondpad pad 0 0.25p

vsense0 sense0 0 0.8
vsense1 sense1 0 1.4
vsense2 sense2 0 0.6
vsense3 sense3 0 1.0
vsense4 sense4 0 0.35
vsense5 sense5 0 1.25
vsense6 sense6 0 0.2
vsense7 sense7 0 0.5

* pins: reset released, en held low
vrst rst_pin 0 pwl(0 0 13.02u 0 13.0205u {vdd_core})
ven en_pin 0 0
vsel2 sel2_pin 0 0
vsel1 sel1_pin 0 0
vsel0 sel0_pin 0 0

.control
save i(vforce)
tran 10n 60u 0 10n
meas tran force0 avg i(vforce) from=28u to=30u
meas tran force1 avg i(vforce) from=38u to=40u
meas tran force2 avg i(vforce) from=48u to=50u
meas tran force3 avg i(vforce) from=58u to=60u
let pad_leak_na = -force0 * 1e9
print pad_leak_na
let pad_leak_na = -force1 * 1e9
print pad_leak_na
let pad_leak_na = -force2 * 1e9
print pad_leak_na
let pad_leak_na = -force3 * 1e9
print pad_leak_na
.endc
.end
