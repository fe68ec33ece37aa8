* ready edges and pad values of a channel scan with known errors
* ready rises at ready_at after each selection of bench/scan.sp (2 us later after enable), and
* not after the fourth when fourth is 0. The pad holds the level of the selected channel plus
* error_N millivolts from that selection on.
vsense0 sense0 0 0.2
vsense1 sense1 0 1.4
vsense2 sense2 0 0.6
vsense3 sense3 0 1.0
vsense4 sense4 0 0.35
vsense5 sense5 0 1.25
vsense6 sense6 0 0.8
vsense7 sense7 0 0.5
bready ready 0 v = 1.2 * (
+ (time > 13.5375u + ready_at + 2u) * (time < 18.0375u)
+ + (time > 18.0375u + ready_at) * (time < 20.5375u) + (time > 20.5375u + ready_at) * (time < 23.0375u)
+ + fourth * (time > 23.0375u + ready_at) * (time < 25.5375u) + (time > 25.5375u + ready_at) * (time < 28.0375u)
+ + (time > 28.0375u + ready_at) * (time < 30.5375u) + (time > 30.5375u + ready_at) * (time < 33.0375u)
+ + (time > 33.0375u + ready_at))
bpad pad 0 v = time < 18.0375u ? 1.25 + error_5 * 1m
+ : time < 20.5375u ? 0.6 + error_2 * 1m
+ : time < 23.0375u ? 0.5 + error_7 * 1m
+ : time < 25.5375u ? 0.2 + error_0 * 1m
+ : time < 28.0375u ? 1.0 + error_3 * 1m
+ : time < 30.5375u ? 0.8 + error_6 * 1m
+ : time < 33.0375u ? 1.4 + error_1 * 1m
+ : 0.35 + error_4 * 1m
