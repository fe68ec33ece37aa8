human-body-model discharge into the pad and into vddio, unpowered

.options method=gear

.include netlist/esd.spice
.include netlist/railclamp.spice

* 1 kV discharge of 100 pF through 1.5 kOhm as its current waveform (0.667 A peak,
* about 5 ns rise, 150 ns decay) in parallel with the 1.5 kOhm, so that a node that
* fails to clamp stops near 1 kV. The sources are bench elements only.
.param hbmpeak=0.667
.param hbmscale={hbmpeak / 0.923}
.func hbm(t) {(t > 1n) ? hbmscale * (exp(-(t - 1n) / 150n) - exp(-(t - 1n) / 2.3n)) : 0}

* pad zap, vss grounded, vddio floating on its estimated decoupling
bpadzap 0 pad i=hbm(time)
rpadzap pad 0 1.5k
cpadbond pad 0 0.25p ; bond pad, estimated
cpadrail padrail 0 10p ; unpowered vddio rail of the macro, estimated
xpadesd pad padrail 0 esd
xpadclamp padrail 0 railclamp

* vddio zap, vss grounded, pad floating
brailzap 0 rail i=hbm(time)
rrailzap rail 0 1.5k
craildecap rail 0 10p ; unpowered vddio rail of the macro, estimated
crailbond railpad 0 0.25p ; bond pad, estimated
xrailesd railpad rail 0 esd
xrailclamp rail 0 railclamp

* the waveform into a short
bshortzap 0 short i=hbm(time)
vshort short 0 0

.control
* The run covers ten decay constants. The rail clamp turns off while the tail of the
* discharge still flows, and vddio can rise again at that point.
tran 0.01n 1500n 0 0.01n
meas tran padpeak max v(pad)
meas tran padrailpeak max v(padrail)
meas tran railpeak max v(rail)
meas tran gatepeak max v(xrailclamp.gate)
meas tran shortpeak max i(vshort)
let tenth = 0.1 * shortpeak
let ninety = 0.9 * shortpeak
let tail = 0.368 * shortpeak
meas tran shorttenth when i(vshort)=tenth rise=1
meas tran shortninety when i(vshort)=ninety rise=1
meas tran shortpeaktime when i(vshort)=shortpeak
meas tran shorttail when i(vshort)=tail fall=1
let risens = (shortninety - shorttenth) * 1e9
let decayns = (shorttail - shortpeaktime) * 1e9
echo "hbm_pad_peak_v = $&padpeak"
echo "hbm_pad_rail_peak_v = $&padrailpeak"
echo "hbm_vddio_peak_v = $&railpeak"
echo "hbm_clamp_gate_peak_v = $&gatepeak"
echo "hbm_source_peak_a = $&shortpeak"
echo "hbm_source_rise_ns = $&risens"
echo "hbm_source_decay_ns = $&decayns"
.endc

.end
