rail clamp during supply ramps and a supply step

.include netlist/railclamp.spice
.options method=gear

* vddio from 0 to 3.6 V in 1, 2, 5, 8 and 10 us, each through 1 Ohm of supply wiring
* into its own clamp
vramp1 supply1 0 pwl(0 0 1u 3.6)
rwiring1 supply1 rail1 1
vsense1 rail1 clamprail1 0
xclamp1 clamprail1 0 railclamp

vramp2 supply2 0 pwl(0 0 2u 3.6)
rwiring2 supply2 rail2 1
vsense2 rail2 clamprail2 0
xclamp2 clamprail2 0 railclamp

vramp5 supply5 0 pwl(0 0 5u 3.6)
rwiring5 supply5 rail5 1
vsense5 rail5 clamprail5 0
xclamp5 clamprail5 0 railclamp

vramp8 supply8 0 pwl(0 0 8u 3.6)
rwiring8 supply8 rail8 1
vsense8 rail8 clamprail8 0
xclamp8 clamprail8 0 railclamp

* the 10 us ramp then takes a 0.4 V step with 1 ns edges at 20 us (bounce from the IO drivers)
vramp10 supply10 0 pwl(0 0 10u 3.6 20u 3.6 20.001u 4.0 20.201u 4.0 20.202u 3.6)
rwiring10 supply10 rail10 1
vsense10 rail10 clamprail10 0
xclamp10 clamprail10 0 railclamp

.control
save i(vsense1) i(vsense2) i(vsense5) i(vsense8) i(vsense10) v(xclamp10.gate)
tran 2n 30u 0 10n
meas tran ramp1 max i(vsense1) from=0 to=20u
meas tran ramp2 max i(vsense2) from=0 to=20u
meas tran ramp5 max i(vsense5) from=0 to=20u
meas tran ramp8 max i(vsense8) from=0 to=20u
meas tran ramp10 max i(vsense10) from=0 to=20u
meas tran rampgate max v(xclamp10.gate) from=0 to=20u
meas tran steppeak max i(vsense10) from=20u to=21u
meas tran stepgate max v(xclamp10.gate) from=20u to=21u
meas tran idle avg i(vsense10) from=25u to=30u
let clamp_ramp_1us_peak_ma = ramp1 * 1e3
let clamp_ramp_2us_peak_ma = ramp2 * 1e3
let clamp_ramp_5us_peak_ua = ramp5 * 1e6
let clamp_ramp_8us_peak_ua = ramp8 * 1e6
let clamp_ramp_peak_ua = ramp10 * 1e6
let clamp_step_peak_ma = steppeak * 1e3
let clamp_idle_ua = idle * 1e6
print clamp_ramp_1us_peak_ma clamp_ramp_2us_peak_ma clamp_ramp_5us_peak_ua clamp_ramp_8us_peak_ua
print clamp_ramp_peak_ua rampgate clamp_step_peak_ma stepgate clamp_idle_ua
.endc

.end
