lira-edge sampling delay range at the 2 ns period in the lane's own drive

.include $ROOT/circuits/lira_rx.spice
.include $ROOT/channel/trace_25mm.spice
.include tx_source.spice
.include code_sources.spice

* SUPPLIES
* vdd without ripple, so the code and the history alone move the delay
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vvtt_tx vtt_tx 0 {vtt}
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref 20u

* TRANSMITTER AND TRACE
* PRBS7 symbols from 10 ns (tx_pwl --pattern prbs7)
rtx tx_open tx_out 50
xtrace tx_out pad trace_25mm

* REGISTER SETTINGS
* The codes step between blocks of symbols (code_sources.spice, written by lane_range.py). Every trim,
* swap and sel bit is low and boost is 2, each through 1 kohm as from a register.
rtrim1_4 trim1_4 0 1k
rtrim1_3 trim1_3 0 1k
rtrim1_2 trim1_2 0 1k
rtrim1_1 trim1_1 0 1k
rtrim1_0 trim1_0 0 1k
rtrim2_4 trim2_4 0 1k
rtrim2_3 trim2_3 0 1k
rtrim2_2 trim2_2 0 1k
rtrim2_1 trim2_1 0 1k
rtrim2_0 trim2_0 0 1k
rtrim3_4 trim3_4 0 1k
rtrim3_3 trim3_3 0 1k
rtrim3_2 trim3_2 0 1k
rtrim3_1 trim3_1 0 1k
rtrim3_0 trim3_0 0 1k
rswap1 swap1 0 1k
rswap2 swap2 0 1k
rswap3 swap3 0 1k
rsel1 sel1 0 1k
rsel0 sel0 0 1k
rboost1 boost1 vdd 1k
rboost0 boost0 0 1k

* RECEIVER
xrx pad vtt iref boost1 boost0
+ code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ swap1 swap2 swap3 sel1 sel0
+ word7 word6 word5 word4 word3 word2 word1 word0 clk_word
+ outp outn launch dly1 dly2 dly3 t1 t2 t3 sym1 sym0 load
+ vdd 0 lira_rx

* LOGIC LOADS
cload_word7 word7 0 5f
cload_word6 word6 0 5f
cload_word5 word5 0 5f
cload_word4 word4 0 5f
cload_word3 word3 0 5f
cload_word2 word2 0 5f
cload_word1 word1 0 5f
cload_word0 word0 0 5f
cload_clk clk_word 0 5f

* POWER-UP STATE
* Every slice starts idle, armed and with both nodes reset, as it is between symbols.
.ic v(xrx.xtap1.armed)={vdd} v(xrx.xtap1.armed_b)=0 v(xrx.xtap1.go)=0 v(xrx.xtap1.go_b)={vdd} v(xrx.xtap1.node1)=0 v(xrx.xtap1.node2)={vdd}
.ic v(xrx.xtap2.armed)={vdd} v(xrx.xtap2.armed_b)=0 v(xrx.xtap2.go)=0 v(xrx.xtap2.go_b)={vdd} v(xrx.xtap2.node1)=0 v(xrx.xtap2.node2)={vdd}
.ic v(xrx.xtap3.armed)={vdd} v(xrx.xtap3.armed_b)=0 v(xrx.xtap3.go)=0 v(xrx.xtap3.go_b)={vdd} v(xrx.xtap3.node1)=0 v(xrx.xtap3.node2)={vdd}

* The lane deck's solver settings and step cap, so the two read the same edges.
.options klu noopiter
.save v(outp) v(outn) v(launch) v(dly1) v(dly2) v(dly3)
.tran 5p 73n 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata lane_range_wave.txt v(outp) v(outn) v(launch) v(dly1) v(dly2) v(dly3)
.endc
