* akamux in Verilog-A: mux and buffer of model/akamux.va, compiled into build/model/akamux.osdi
* (make model). Decks load it through the osdi key of [spice] in signoff/akamux.toml.
* Defaults are design estimates for the typical corner.

.subckt akamux_model in0 in1 in2 in3 in4 in5 in6 in7 pad iref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio vss
+ vos=0 lsb=0.25m gm1=115u isr_rise=18u isr_fall=18u cc=3.7p a0=1e4 gm2=1m rout=100k cgate=1p imax=1m
+ cin=0.1p cwell=0.4p cout=1p csupply=0.3p ksupply=3e-4 vdd0=3.3
+ ron=3k cmuxin=0.3p cmuxout=1p coff=0.01f rref=100k

Nmux in0 in1 in2 in3 in4 in5 in6 in7 muxout ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable vdd_core vss mux_model
Nbuffer muxout pad pad enable trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio vss buffer_model

* reference diode, about its VGS at 10 uA
rref iref vddio {rref}

.model mux_model akamux_mux ron={ron} cin={cmuxin} cout={cmuxout} coff={coff}
.model buffer_model akamux_buffer vos={vos} lsb={lsb} gm1={gm1} isr_rise={isr_rise} isr_fall={isr_fall} cc={cc} a0={a0} gm2={gm2}
+ rout={rout} cgate={cgate} imax={imax} cin={cin} cwell={cwell} cout={cout} csupply={csupply} ksupply={ksupply}
+ vdd0={vdd0}
.ends akamux_model
