* whole-circuit harness of the settle, scan, startup, idd, leak and charge decks
* A deck that includes it drives vdd_core, the pins rst_pin, en_pin and sel2_pin to sel0_pin,
* and the sense points sense0 to sense7. It also includes one form of the subcircuit ctrl:
* netlist/ctrl.spice (XSPICE gates) or build/ctrl_cosim.spice (the same netlist in Verilator
* through d_cosim, make ctrl-cosim).

* signoff writes this file and the netlists below into each run's own deck, resolving their
* paths from the project's root, so they are written from there and not from bench/.
.include netlist/akamux.spice
.include netlist/core.spice

* supplies and the reference current, sunk by the bench with a 0.1 V compliance knee over
* an estimated 1 pF of wiring
vvddio vddio 0 pwl(0 0 10u {vdd})
vrampref rampref 0 pwl(0 0 10u 1)
biref iref 0 i = 10u * v(rampref) * tanh(v(iref) / 0.1)
ciref iref 0 1p

* control clock
* The 20 MHz clock is a sinusoid between the core rails, so it makes no breakpoint and no
* timestep cut at its edges. It rises through half of vdd_core at 12.5 ns + k x 50 ns, and
* the decks move their pins at 37.5 ns + k x 50 ns, half a period away from those edges.
vclk clk_pin 0 sin({0.5*vdd_core} {0.5*vdd_core} 20meg 0 0 -90)

* pins into the logic through 1 kOhm, with its input and wiring
* clk has no such capacitor. Its 5 ps pole, driven by the sinusoid, held every timestep of the
* whole circuit near 1.7 ns by truncation error, five times the steps of a run without it.
rclk clk_pin clk 1k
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

* control logic
* Decks that move en or sel hold the timestep to 2 ns. With steps of up to 10 ns the step after
* an output edge of the gates did not converge (settle at typ and 27 C, timestep too small at
* the enable shifter); with 2 ns it did.
xlogic clk rst_n en sel2 sel1 sel0 ch7_a ch6_a ch5_a ch4_a ch3_a ch2_a ch1_a ch0_a enable_a ready_a ctrl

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
cbondpad pad 0 0.25p
