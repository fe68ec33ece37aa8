* pad of a channel switch with a known settling time
* sel0 at the pin as in bench/settle.sp. The pad starts to move delay after each sel0 edge and
* settles as a damped cosine, time constant tau_rise or tau_fall, at angular frequency ring.
vsel0 sel0_pin 0 pwl(0 0 20.0375u 0 20.038u 1.2 30.0375u 1.2 30.038u 0)
bpad pad 0 v = time < 20.0375u + delay ? low
+ : time < 30.0375u + delay ? high - (high - low) * exp(-(time - 20.0375u - delay) / tau_rise) * cos(ring * (time - 20.0375u - delay))
+ : low + (high - low) * exp(-(time - 30.0375u - delay) / tau_fall) * cos(ring * (time - 30.0375u - delay))
