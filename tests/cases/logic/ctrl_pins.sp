* pins of ctrl alone: reset released at 1.0375 us, en at 1.5375 us on channel 0, channel 2 at
* 8.0375 us, channel 5 at 9.0375 us before that channel's ready, then channel 7 at 12.0375 us
.param vdd_core=1.2
vclk clk 0 sin(0.6 0.6 20meg 0 0 -90)
vrst rst_n 0 pwl(0 0 1.0375u 0 1.038u 1.2)
ven en 0 pwl(0 0 1.5375u 0 1.538u 1.2)
vsel2 sel2 0 pwl(0 0 9.0375u 0 9.038u 1.2)
vsel1 sel1 0 pwl(0 0 8.0375u 0 8.038u 1.2 9.0375u 1.2 9.038u 0 12.0375u 0 12.038u 1.2)
vsel0 sel0 0 pwl(0 0 9.0375u 0 9.038u 1.2)
xlogic clk rst_n en sel2 sel1 sel0 ch7 ch6 ch5 ch4 ch3 ch2 ch1 ch0 enable ready ctrl

.control
tran 1n 15u 0 10n
meas tran enable_at when v(enable)=0.6 rise=1
meas tran first_ready when v(ready)=0.6 rise=1
meas tran ch0_on when v(ch0)=0.6 rise=1
meas tran ch0_off when v(ch0)=0.6 fall=1
meas tran ch2_on when v(ch2)=0.6 rise=1
meas tran ch2_off when v(ch2)=0.6 fall=1
meas tran ch5_on when v(ch5)=0.6 rise=1
meas tran ch5_off when v(ch5)=0.6 fall=1
meas tran ch7_on when v(ch7)=0.6 rise=1
meas tran second_ready when v(ready)=0.6 rise=2
meas tran third_ready when v(ready)=0.6 rise=3
let others = v(ch1) + v(ch3) + v(ch4) + v(ch6)
meas tran others_max max others
let on_sum = v(ch0) + v(ch2) + v(ch5) + v(ch7)
meas tran on_sum_max max on_sum
let enable_ns = (enable_at - 1.5375u) * 1e9
let enable_ready_ns = (first_ready - enable_at) * 1e9
let ch0_on_ns = (ch0_on - enable_at) * 1e9
let ch0_off_ns = (ch0_off - 8.0375u) * 1e9
let ch2_on_ns = (ch2_on - 8.0375u) * 1e9
let ch2_off_ns = (ch2_off - 9.0375u) * 1e9
let ch5_on_ns = (ch5_on - 9.0375u) * 1e9
let early_change_ready_ns = (second_ready - 9.0375u) * 1e9
let ch5_off_ns = (ch5_off - 12.0375u) * 1e9
let ch7_on_ns = (ch7_on - 12.0375u) * 1e9
let change_ready_ns = (third_ready - 12.0375u) * 1e9
print enable_ns enable_ready_ns ch0_on_ns ch0_off_ns ch2_on_ns ch2_off_ns ch5_on_ns
print early_change_ready_ns ch5_off_ns ch7_on_ns change_ready_ns others_max on_sum_max
.endc
.end
