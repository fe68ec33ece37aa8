* ctrl in Verilator through d_cosim, driving the Verilog-A model of mux and buffer
* The deck that includes it defines the model ctrl_rtl (d_cosim), the pins clk_pin, rst_pin,
* en_pin and sel2_pin to sel0_pin, and loads the model's OSDI file.

vvddio vddio 0 3.3
vvddcore vdd_core 0 1.2

* reference current, sunk as in the whole-circuit harness, over an estimated 1 pF of wiring
biref iref 0 i = 10u * tanh(v(iref) / 0.1)
ciref iref 0 1p

* pins into the logic through 1 kOhm, with the input and its wiring (clk: 23 register clock
* pins and the tree, estimated)
rclk clk_pin clk 1k
rrst rst_pin rst_n 1k
ren en_pin en 1k
rsel2 sel2_pin sel2 1k
rsel1 sel1_pin sel1 1k
rsel0 sel0_pin sel0 1k
cclk clk 0 50f
crst rst_n 0 5f
cen en 0 5f
csel2 sel2 0 5f
csel1 sel1 0 5f
csel0 sel0 0 5f

* input bridges at one threshold, so that a slow input never reaches the logic as x
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
ainputs [sel2 sel1 sel0 en rst_n clk] [sel2_d sel1_d sel0_d en_d rst_d clk_d] logic_in

* ctrl behind its wrapper: pins = {sel, en, rst_n, clk}, outs = {ready, enable, ch}
alogic [sel2_d sel1_d sel0_d en_d rst_d clk_d]
+ [ready_d enable_d ch7_d ch6_d ch5_d ch4_d ch3_d ch2_d ch1_d ch0_d] ctrl_rtl

* output bridges with the edge of a kit cell into the core buffer and 100 fF of wiring
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.6n t_fall=0.6n
aoutputs [ready_d enable_d ch7_d ch6_d ch5_d ch4_d ch3_d ch2_d ch1_d ch0_d]
+ [ready enable ch7 ch6 ch5 ch4 ch3 ch2 ch1 ch0] logic_out

* trim pins at code 100000
vtrim5 trim5 0 1.2
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* sense points at distinct levels, each through 10 kOhm
vsense0 sense0 0 0.8857
vsense1 sense1 0 0.2
vsense2 sense2 0 1.4
vsense3 sense3 0 0.5429
vsense4 sense4 0 1.2286
vsense5 sense5 0 0.3714
vsense6 sense6 0 1.0571
vsense7 sense7 0 0.7143
rsense0 sense0 in0 10k
rsense1 sense1 in1 10k
rsense2 sense2 in2 10k
rsense3 sense3 in3 10k
rsense4 sense4 in4 10k
rsense5 sense5 in5 10k
rsense6 sense6 in6 10k
rsense7 sense7 in7 10k

xmodel in0 in1 in2 in3 in4 in5 in6 in7 pad iref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio 0 akamux_model

* load: 20 pF, the bond pad (0.25 pF, estimated from the kit's metal figures) and a tester
* load of 100 kOhm to 2.5 V, which a released pad follows
cload pad 0 20p
cbondpad pad 0 0.25p
rtester pad tester 100k
vtester tester 0 2.5
