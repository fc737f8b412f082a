lira-edge input loads of the receiver's control pins, iref's level
.include $ROOT/circuits/lira_rx.spice

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vvtt vtt 0 {vtt}
iiref vdd iref 20u
* the transmitter's low level, so the comparator rests low and every slice stays idle
vpad pad 0 {vtt-0.2}

* PIN DRIVES
* Each pin rises from 0 to vdd in 100 ps in a slot of its own and falls again before the next slot.
* A control bit drives gates only, so its charge settles within a nanosecond. The boost pins reach
* their switch gates through about 100 kohm of xhigh_po each, so they get 100 ns.
vcode1_6 code1_6 0 pwl(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0)
vcode1_5 code1_5 0 pwl(0 0 6.5n 0 6.6n {vdd} 8.5n {vdd} 8.6n 0)
vcode1_4 code1_4 0 pwl(0 0 10.5n 0 10.6n {vdd} 12.5n {vdd} 12.6n 0)
vcode1_3 code1_3 0 pwl(0 0 14.5n 0 14.6n {vdd} 16.5n {vdd} 16.6n 0)
vcode1_2 code1_2 0 pwl(0 0 18.5n 0 18.6n {vdd} 20.5n {vdd} 20.6n 0)
vcode1_1 code1_1 0 pwl(0 0 22.5n 0 22.6n {vdd} 24.5n {vdd} 24.6n 0)
vcode1_0 code1_0 0 pwl(0 0 26.5n 0 26.6n {vdd} 28.5n {vdd} 28.6n 0)
vtrim1_4 trim1_4 0 pwl(0 0 30.5n 0 30.6n {vdd} 32.5n {vdd} 32.6n 0)
vtrim1_3 trim1_3 0 pwl(0 0 34.5n 0 34.6n {vdd} 36.5n {vdd} 36.6n 0)
vtrim1_2 trim1_2 0 pwl(0 0 38.5n 0 38.6n {vdd} 40.5n {vdd} 40.6n 0)
vtrim1_1 trim1_1 0 pwl(0 0 42.5n 0 42.6n {vdd} 44.5n {vdd} 44.6n 0)
vtrim1_0 trim1_0 0 pwl(0 0 46.5n 0 46.6n {vdd} 48.5n {vdd} 48.6n 0)
vswap1 swap1 0 pwl(0 0 50.5n 0 50.6n {vdd} 52.5n {vdd} 52.6n 0)
vsel1 sel1 0 pwl(0 0 54.5n 0 54.6n {vdd} 56.5n {vdd} 56.6n 0)
vsel0 sel0 0 pwl(0 0 58.5n 0 58.6n {vdd} 60.5n {vdd} 60.6n 0)
vboost1 boost1 0 pwl(0 0 62.5n 0 62.6n {vdd} 162.5n {vdd} 162.6n 0)
vboost0 boost0 0 pwl(0 0 262.5n 0 262.6n {vdd} 362.5n {vdd} 362.6n 0)

* CONTROLS OF LATCHES 2 AND 3
* Their slices are the same drawn slice as latch 1's, so their pins load the same.

* RECEIVER
xrx pad vtt iref boost1 boost0
+ code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ 0 0 0 0 0 0 0  0 0 0 0 0 0 0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ 0 0 0 0 0  0 0 0 0 0
+ swap1 0 0 sel1 sel0
+ word7 word6 word5 word4 word3 word2 word1 word0 clk_word
+ outp outn launch dly1 dly2 dly3 t1 t2 t3 sym1 sym0 load
+ vdd 0 lira_rx
.ic v(xrx.xtap1.armed)={vdd} v(xrx.xtap1.armed_b)=0 v(xrx.xtap1.go)=0 v(xrx.xtap1.go_b)={vdd} v(xrx.xtap1.node1)=0 v(xrx.xtap1.node2)={vdd}
.ic v(xrx.xtap2.armed)={vdd} v(xrx.xtap2.armed_b)=0 v(xrx.xtap2.go)=0 v(xrx.xtap2.go_b)={vdd} v(xrx.xtap2.node1)=0 v(xrx.xtap2.node2)={vdd}
.ic v(xrx.xtap3.armed)={vdd} v(xrx.xtap3.armed_b)=0 v(xrx.xtap3.go)=0 v(xrx.xtap3.go_b)={vdd} v(xrx.xtap3.node1)=0 v(xrx.xtap3.node2)={vdd}
cload_word0 word0 0 5f
cload_word1 word1 0 5f
cload_word2 word2 0 5f
cload_word3 word3 0 5f
cload_word4 word4 0 5f
cload_word5 word5 0 5f
cload_word6 word6 0 5f
cload_word7 word7 0 5f
cload_clk clk_word 0 5f

* MEASURES
* A pin's load is the charge that its source gives over the rising edge, divided by vdd. The charge
* taken back over the falling edge is printed beside it, as a check that the window holds the edge.
* launch_high_v must stay near 0, or a slice fired during the run.
.tran 10p 463n 0 100p
.meas tran iref_voltage_v avg v(iref) from=1n to=2n
.meas tran launch_high_v max v(launch) from=1n to=462n
.meas tran charge_code1_6 integ i(vcode1_6) from=2.4n to=4.4n
.meas tran charge_code1_6_fall integ i(vcode1_6) from=4.4n to=6.4n
.meas tran code1_6_load_ff param='-charge_code1_6/vdd*1e15'
.meas tran charge_code1_5 integ i(vcode1_5) from=6.4n to=8.4n
.meas tran charge_code1_5_fall integ i(vcode1_5) from=8.4n to=10.4n
.meas tran code1_5_load_ff param='-charge_code1_5/vdd*1e15'
.meas tran charge_code1_4 integ i(vcode1_4) from=10.4n to=12.4n
.meas tran charge_code1_4_fall integ i(vcode1_4) from=12.4n to=14.4n
.meas tran code1_4_load_ff param='-charge_code1_4/vdd*1e15'
.meas tran charge_code1_3 integ i(vcode1_3) from=14.4n to=16.4n
.meas tran charge_code1_3_fall integ i(vcode1_3) from=16.4n to=18.4n
.meas tran code1_3_load_ff param='-charge_code1_3/vdd*1e15'
.meas tran charge_code1_2 integ i(vcode1_2) from=18.4n to=20.4n
.meas tran charge_code1_2_fall integ i(vcode1_2) from=20.4n to=22.4n
.meas tran code1_2_load_ff param='-charge_code1_2/vdd*1e15'
.meas tran charge_code1_1 integ i(vcode1_1) from=22.4n to=24.4n
.meas tran charge_code1_1_fall integ i(vcode1_1) from=24.4n to=26.4n
.meas tran code1_1_load_ff param='-charge_code1_1/vdd*1e15'
.meas tran charge_code1_0 integ i(vcode1_0) from=26.4n to=28.4n
.meas tran charge_code1_0_fall integ i(vcode1_0) from=28.4n to=30.4n
.meas tran code1_0_load_ff param='-charge_code1_0/vdd*1e15'
.meas tran charge_trim1_4 integ i(vtrim1_4) from=30.4n to=32.4n
.meas tran charge_trim1_4_fall integ i(vtrim1_4) from=32.4n to=34.4n
.meas tran trim1_4_load_ff param='-charge_trim1_4/vdd*1e15'
.meas tran charge_trim1_3 integ i(vtrim1_3) from=34.4n to=36.4n
.meas tran charge_trim1_3_fall integ i(vtrim1_3) from=36.4n to=38.4n
.meas tran trim1_3_load_ff param='-charge_trim1_3/vdd*1e15'
.meas tran charge_trim1_2 integ i(vtrim1_2) from=38.4n to=40.4n
.meas tran charge_trim1_2_fall integ i(vtrim1_2) from=40.4n to=42.4n
.meas tran trim1_2_load_ff param='-charge_trim1_2/vdd*1e15'
.meas tran charge_trim1_1 integ i(vtrim1_1) from=42.4n to=44.4n
.meas tran charge_trim1_1_fall integ i(vtrim1_1) from=44.4n to=46.4n
.meas tran trim1_1_load_ff param='-charge_trim1_1/vdd*1e15'
.meas tran charge_trim1_0 integ i(vtrim1_0) from=46.4n to=48.4n
.meas tran charge_trim1_0_fall integ i(vtrim1_0) from=48.4n to=50.4n
.meas tran trim1_0_load_ff param='-charge_trim1_0/vdd*1e15'
.meas tran charge_swap1 integ i(vswap1) from=50.4n to=52.4n
.meas tran charge_swap1_fall integ i(vswap1) from=52.4n to=54.4n
.meas tran swap1_load_ff param='-charge_swap1/vdd*1e15'
.meas tran charge_sel1 integ i(vsel1) from=54.4n to=56.4n
.meas tran charge_sel1_fall integ i(vsel1) from=56.4n to=58.4n
.meas tran sel1_load_ff param='-charge_sel1/vdd*1e15'
.meas tran charge_sel0 integ i(vsel0) from=58.4n to=60.4n
.meas tran charge_sel0_fall integ i(vsel0) from=60.4n to=62.4n
.meas tran sel0_load_ff param='-charge_sel0/vdd*1e15'
.meas tran charge_boost1 integ i(vboost1) from=62.4n to=162.4n
.meas tran charge_boost1_fall integ i(vboost1) from=162.4n to=262.4n
.meas tran boost1_load_ff param='-charge_boost1/vdd*1e15'
.meas tran charge_boost0 integ i(vboost0) from=262.4n to=362.4n
.meas tran charge_boost0_fall integ i(vboost0) from=362.4n to=462.4n
.meas tran boost0_load_ff param='-charge_boost0/vdd*1e15'
.end
