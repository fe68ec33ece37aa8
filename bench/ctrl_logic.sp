control logic as XSPICE gates, driving the level shifters through core buffers
.param vdd=3.3 vdd_core=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../netlist/lshift.spice
.include ../netlist/coredet.spice
.include ../netlist/ctrl.spice

* supplies, vdd_core after vddio
vio vddio 0 pwl(0 0 10u {vdd})
vcore vdd_core 0 pwl(0 0 2u 0 12u {vdd_core})

* pins: reset released at 13 us, en at 13.5 us, channel 0, then 2 at 18.02 us and 5 at 20.52 us
vclk clk_pin 0 pulse(0 {vdd_core} 0 0.5n 0.5n 24.5n 50n)
vrst rst_pin 0 pwl(0 0 13.02u 0 13.0205u {vdd_core})
ven en_pin 0 pwl(0 0 13.52u 0 13.5205u {vdd_core})
vsel2 sel2_pin 0 pwl(0 0 20.52u 0 20.5205u {vdd_core})
vsel1 sel1_pin 0 pwl(0 0 18.02u 0 18.0205u {vdd_core} 20.52u {vdd_core} 20.5205u 0)
vsel0 sel0_pin 0 pwl(0 0 20.52u 0 20.5205u {vdd_core})
rclk clk_pin clk 1k
rrst rst_pin rst_n 1k
ren en_pin en 1k
rsel2 sel2_pin sel2 1k
rsel1 sel1_pin sel1 1k
rsel0 sel0_pin sel0 1k
cclk clk 0 5f ; input bridge and wiring
crst rst_n 0 5f ; input bridge and wiring
cen en 0 5f ; input bridge and wiring
csel2 sel2 0 5f ; input bridge and wiring
csel1 sel1 0 5f ; input bridge and wiring
csel0 sel0 0 5f ; input bridge and wiring

* logic
xlogic clk rst_n en sel2 sel1 sel0 ch7_a ch6_a ch5_a ch4_a ch3_a ch2_a ch1_a ch0_a enable_a ready_a ctrl

* core buffers
xbuf0 ch0 ch0_a vdd_core 0 sg13g2_buf_1
xbuf1 ch1 ch1_a vdd_core 0 sg13g2_buf_1
xbuf2 ch2 ch2_a vdd_core 0 sg13g2_buf_1
xbuf3 ch3 ch3_a vdd_core 0 sg13g2_buf_1
xbuf4 ch4 ch4_a vdd_core 0 sg13g2_buf_1
xbuf5 ch5 ch5_a vdd_core 0 sg13g2_buf_1
xbuf6 ch6 ch6_a vdd_core 0 sg13g2_buf_1
xbuf7 ch7 ch7_a vdd_core 0 sg13g2_buf_1
xbufen enable enable_a vdd_core 0 sg13g2_buf_1
xbufready ready ready_a vdd_core 0 sg13g2_buf_1
cready ready 0 20f ; ready pin and wiring

* shifters
xcoredet vdd_core clear vddio 0 coredet
cwireclear clear 0 100f ; estimated wire load, 100 fF, clear runs to every shifter
xshift0 ch0 on0 onb0 clear vdd_core vddio 0 lshift
xshift1 ch1 on1 onb1 clear vdd_core vddio 0 lshift
xshift2 ch2 on2 onb2 clear vdd_core vddio 0 lshift
xshift3 ch3 on3 onb3 clear vdd_core vddio 0 lshift
xshift4 ch4 on4 onb4 clear vdd_core vddio 0 lshift
xshift5 ch5 on5 onb5 clear vdd_core vddio 0 lshift
xshift6 ch6 on6 onb6 clear vdd_core vddio 0 lshift
xshift7 ch7 on7 onb7 clear vdd_core vddio 0 lshift
xshiften enable pdb pd clear vdd_core vddio 0 lshift

* switch gates and wiring
con0 on0 0 300f
con1 on1 0 300f
con2 on2 0 300f
con3 on3 0 300f
con4 on4 0 300f
con5 on5 0 300f
con6 on6 0 300f
con7 on7 0 300f
conb0 onb0 0 300f
conb1 onb1 0 300f
conb2 onb2 0 300f
conb3 onb3 0 300f
conb4 onb4 0 300f
conb5 onb5 0 300f
conb6 onb6 0 300f
conb7 onb7 0 300f
cpdb pdb 0 500f
cpd pd 0 500f

.options method=gear

.control
set num_threads=1
save v(vddio) v(vdd_core) v(en) v(sel2) v(sel1) v(ready) v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(onb0) v(onb2) v(onb5) v(pdb)
tran 1n 23u

let core_half = 0.5 * v(vdd_core)[length(v(vdd_core)) - 1]
let io_half = 0.5 * v(vddio)[length(v(vddio)) - 1]

* enable on channel 0
meas tran t_enable when v(en)=$&core_half rise=1
meas tran t_ready_on0 when v(ready)=$&core_half rise=1 from=$&t_enable

* first change, channel 0 to 2
meas tran t_first when v(sel1)=$&core_half rise=1
meas tran t_ch0_off when v(on0)=$&io_half fall=1 from=$&t_first
meas tran t_ch2_on when v(on2)=$&io_half rise=1 from=$&t_first
meas tran t_ready_off1 when v(ready)=$&core_half fall=1 from=$&t_first
meas tran t_ready_on1 when v(ready)=$&core_half rise=1 from=$&t_first

* second change, channel 2 to 5
meas tran t_second when v(sel2)=$&core_half rise=1
meas tran t_ch2_off when v(on2)=$&io_half fall=1 from=$&t_second
meas tran t_ch5_on when v(on5)=$&io_half rise=1 from=$&t_second
meas tran t_ready_off2 when v(ready)=$&core_half fall=1 from=$&t_second
meas tran t_ready_on2 when v(ready)=$&core_half rise=1 from=$&t_second

* nothing else on once settled
let others = max(max(max(v(on0), v(on1)), max(v(on2), v(on3))), max(max(v(on4), v(on6)), v(on7)))
meas tran others_max_v max others from=22.6u to=23u
meas tran ch5_on_v find v(on5) at=23u
meas tran pdb_v find v(pdb) at=23u

let ready_on_enable_ns = 1e9 * (t_ready_on0 - t_enable)
let ch0_off_ns = 1e9 * (t_ch0_off - t_first)
let ch2_on_ns = 1e9 * (t_ch2_on - t_first)
let ready_off_first_ns = 1e9 * (t_ready_off1 - t_first)
let ready_on_first_ns = 1e9 * (t_ready_on1 - t_first)
let ch2_off_ns = 1e9 * (t_ch2_off - t_second)
let ch5_on_ns = 1e9 * (t_ch5_on - t_second)
let ready_off_second_ns = 1e9 * (t_ready_off2 - t_second)
let ready_on_second_ns = 1e9 * (t_ready_on2 - t_second)
print ready_on_enable_ns
print ch0_off_ns ch2_on_ns ready_off_first_ns ready_on_first_ns
print ch2_off_ns ch5_on_ns ready_off_second_ns ready_on_second_ns
.endc
.end
