.subckt tap_slice launch inp inn code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 swap dly t ibias vdd vss

* BIAS
* The bias block's tap current sets the nmos diode, and two copies of it the pmos diode. Each
* symbol kicks both lines through the source overlaps, so their gate area is kept small and the
* pmos diode runs at twice the current, which lets both settle well within the 2 ns period.
* diode, one source unit
xbiasn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two copies into the pmos diode
xbiascopy pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* diode, two source units
xbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* STARVED LINE
* Two nodes, each starved on its timing edge only: node1 rises through the pmos sources, node2 falls
* through the nmos sources. No stage carries a pulse, so a stage may take longer than the shortest
* symbol. Once dly has risen it ends go, and every node is reset in parallel, well before
* the next launch at the highest code that training uses. Resetting from the launch falling edge
* instead would let the fast reset overtake a long timing edge (symbol 0 falls after 0.625 ns).

* launch catcher
* go_b = not(launch.armed + go) falls on the rising edge of launch and is held low by go until
* dly rises, whatever launch does meanwhile. armed clears once go is high and returns only after
* launch has been low, so a reset that ends while launch is still high does not start the line again.
* series pair on the timing edge, launch at the output so the inner node is always discharged by
* armed before launch rises, whatever the width of the symbol before; 12 um, because go_b's fall
* starts code 0's delay against the stage switch's gate and 25 fF of drawn wire
xgobla go_b launch go_b_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgoblb go_b_mid armed vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgoblc go_b go vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgobpa go_b_up launch vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Reset edge of both nodes. After a symbol longer than the code's delay, armed alone lifts go_b, so
* this pair is 16 and 24 um, which brings go_b up within 0.2 ns of dly at ss and resets the line
* before the next launch at the codes that reach 1.5 ns at the 2 ns period.
xgobpb go_b_up armed vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgobpc go_b go go_b_up vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* go = not(dly + go_b); full swing before dly rises at code 0, because it clears armed. go_b's fall
* kicks go below ground, so the pull-up pair is 8 um to lift it within the 0.25 ns before dly
* rises at code 0 at ss. The dly pull-down is 4 um against go_b's 24 um pull-up gate, so go falls
* within 0.1 ns of dly.
xgona go dly vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgonb go go_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgopa go_up dly vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgopb go go_b go_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* armed = not(go + launch.armed_b); the go pull-down clears armed well before dly rises at code 0,
* and the pull-up through launch sets it fully within the 0.625 ns after a symbol 3. The go
* pull-down is 3 um against armed's drawn wire.
xarmna armed_mid launch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmnb armed armed_b armed_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmnc armed go vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xarmpa armed_up launch vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarmpb armed_up armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmpc armed go armed_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarmbn armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmbp armed_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* releases the node2 reset before node1 reaches the switch threshold of stage 2
xrunn run go_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrunp run go_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stages
xstage1 node1 go_b go_b pbias vdd vss tap_slice_rise
xstage2 node2 node1 run ibias vdd vss tap_slice_fall

* CODE INVERTERS
* for the pmos switches of node2; bit 0 has no unit there
xcodeinv1n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcodeinv1p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcodeinv2n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcodeinv2p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcodeinv3n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcodeinv3p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The upper bits drive 8 to 32 switch gates over 30 to 80 fF of drawn wire, and must settle within
* the 0.6 ns between a code change and the next edge.
xcodeinv4n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcodeinv4p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcodeinv5n code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcodeinv5p code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcodeinv6n code6_b code6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcodeinv6p code6_b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* SWITCHED LOADS
* Bit b from 1 up puts 2^(b-1) units on node1 and as many on node2, and bit 0 one unit on node1.
* Every step from an even code then adds exactly one unit on node1, and every carry exactly one unit
* on node2, so the line is monotonic whatever the two node weights are. A code must change only while
* the line is idle or the symbol after the change is not used.
* node1, bit 0
xload1_0_0 node1 code0 vss tap_slice_load_first
* node1, bit 1
xload1_1_0 node1 code1 vss tap_slice_load_low
* node1, bit 2
xload1_2_0 node1 code2 vss tap_slice_load_low
xload1_2_1 node1 code2 vss tap_slice_load_low
* node1, bit 3
xload1_3_0 node1 code3 vss tap_slice_load_low
xload1_3_1 node1 code3 vss tap_slice_load_low
xload1_3_2 node1 code3 vss tap_slice_load_low
xload1_3_3 node1 code3 vss tap_slice_load_low
* node1, bit 4
xload1_4_0 node1 code4 vss tap_slice_load_low
xload1_4_1 node1 code4 vss tap_slice_load_low
xload1_4_2 node1 code4 vss tap_slice_load_low
xload1_4_3 node1 code4 vss tap_slice_load_low
xload1_4_4 node1 code4 vss tap_slice_load_low
xload1_4_5 node1 code4 vss tap_slice_load_low
xload1_4_6 node1 code4 vss tap_slice_load_low
xload1_4_7 node1 code4 vss tap_slice_load_low
* node1, bit 5
xload1_5_0 node1 code5 vss tap_slice_load_low
xload1_5_1 node1 code5 vss tap_slice_load_low
xload1_5_2 node1 code5 vss tap_slice_load_low
xload1_5_3 node1 code5 vss tap_slice_load_low
xload1_5_4 node1 code5 vss tap_slice_load_low
xload1_5_5 node1 code5 vss tap_slice_load_low
xload1_5_6 node1 code5 vss tap_slice_load_low
xload1_5_7 node1 code5 vss tap_slice_load_low
xload1_5_8 node1 code5 vss tap_slice_load_low
xload1_5_9 node1 code5 vss tap_slice_load_low
xload1_5_10 node1 code5 vss tap_slice_load_low
xload1_5_11 node1 code5 vss tap_slice_load_low
xload1_5_12 node1 code5 vss tap_slice_load_low
xload1_5_13 node1 code5 vss tap_slice_load_low
xload1_5_14 node1 code5 vss tap_slice_load_low
xload1_5_15 node1 code5 vss tap_slice_load_low
* node1, bit 6
xload1_6_0 node1 code6 vss tap_slice_load_low
xload1_6_1 node1 code6 vss tap_slice_load_low
xload1_6_2 node1 code6 vss tap_slice_load_low
xload1_6_3 node1 code6 vss tap_slice_load_low
xload1_6_4 node1 code6 vss tap_slice_load_low
xload1_6_5 node1 code6 vss tap_slice_load_low
xload1_6_6 node1 code6 vss tap_slice_load_low
xload1_6_7 node1 code6 vss tap_slice_load_low
xload1_6_8 node1 code6 vss tap_slice_load_low
xload1_6_9 node1 code6 vss tap_slice_load_low
xload1_6_10 node1 code6 vss tap_slice_load_low
xload1_6_11 node1 code6 vss tap_slice_load_low
xload1_6_12 node1 code6 vss tap_slice_load_low
xload1_6_13 node1 code6 vss tap_slice_load_low
xload1_6_14 node1 code6 vss tap_slice_load_low
xload1_6_15 node1 code6 vss tap_slice_load_low
xload1_6_16 node1 code6 vss tap_slice_load_low
xload1_6_17 node1 code6 vss tap_slice_load_low
xload1_6_18 node1 code6 vss tap_slice_load_low
xload1_6_19 node1 code6 vss tap_slice_load_low
xload1_6_20 node1 code6 vss tap_slice_load_low
xload1_6_21 node1 code6 vss tap_slice_load_low
xload1_6_22 node1 code6 vss tap_slice_load_low
xload1_6_23 node1 code6 vss tap_slice_load_low
xload1_6_24 node1 code6 vss tap_slice_load_low
xload1_6_25 node1 code6 vss tap_slice_load_low
xload1_6_26 node1 code6 vss tap_slice_load_low
xload1_6_27 node1 code6 vss tap_slice_load_low
xload1_6_28 node1 code6 vss tap_slice_load_low
xload1_6_29 node1 code6 vss tap_slice_load_low
xload1_6_30 node1 code6 vss tap_slice_load_low
xload1_6_31 node1 code6 vss tap_slice_load_low
* node2, bit 1
xload2_1_0 node2 code1_b vdd tap_slice_load_high
* node2, bit 2
xload2_2_0 node2 code2_b vdd tap_slice_load_high
xload2_2_1 node2 code2_b vdd tap_slice_load_high
* node2, bit 3
xload2_3_0 node2 code3_b vdd tap_slice_load_high
xload2_3_1 node2 code3_b vdd tap_slice_load_high
xload2_3_2 node2 code3_b vdd tap_slice_load_high
xload2_3_3 node2 code3_b vdd tap_slice_load_high
* node2, bit 4
xload2_4_0 node2 code4_b vdd tap_slice_load_high
xload2_4_1 node2 code4_b vdd tap_slice_load_high
xload2_4_2 node2 code4_b vdd tap_slice_load_high
xload2_4_3 node2 code4_b vdd tap_slice_load_high
xload2_4_4 node2 code4_b vdd tap_slice_load_high
xload2_4_5 node2 code4_b vdd tap_slice_load_high
xload2_4_6 node2 code4_b vdd tap_slice_load_high
xload2_4_7 node2 code4_b vdd tap_slice_load_high
* node2, bit 5
xload2_5_0 node2 code5_b vdd tap_slice_load_high
xload2_5_1 node2 code5_b vdd tap_slice_load_high
xload2_5_2 node2 code5_b vdd tap_slice_load_high
xload2_5_3 node2 code5_b vdd tap_slice_load_high
xload2_5_4 node2 code5_b vdd tap_slice_load_high
xload2_5_5 node2 code5_b vdd tap_slice_load_high
xload2_5_6 node2 code5_b vdd tap_slice_load_high
xload2_5_7 node2 code5_b vdd tap_slice_load_high
xload2_5_8 node2 code5_b vdd tap_slice_load_high
xload2_5_9 node2 code5_b vdd tap_slice_load_high
xload2_5_10 node2 code5_b vdd tap_slice_load_high
xload2_5_11 node2 code5_b vdd tap_slice_load_high
xload2_5_12 node2 code5_b vdd tap_slice_load_high
xload2_5_13 node2 code5_b vdd tap_slice_load_high
xload2_5_14 node2 code5_b vdd tap_slice_load_high
xload2_5_15 node2 code5_b vdd tap_slice_load_high
* node2, bit 6
xload2_6_0 node2 code6_b vdd tap_slice_load_high
xload2_6_1 node2 code6_b vdd tap_slice_load_high
xload2_6_2 node2 code6_b vdd tap_slice_load_high
xload2_6_3 node2 code6_b vdd tap_slice_load_high
xload2_6_4 node2 code6_b vdd tap_slice_load_high
xload2_6_5 node2 code6_b vdd tap_slice_load_high
xload2_6_6 node2 code6_b vdd tap_slice_load_high
xload2_6_7 node2 code6_b vdd tap_slice_load_high
xload2_6_8 node2 code6_b vdd tap_slice_load_high
xload2_6_9 node2 code6_b vdd tap_slice_load_high
xload2_6_10 node2 code6_b vdd tap_slice_load_high
xload2_6_11 node2 code6_b vdd tap_slice_load_high
xload2_6_12 node2 code6_b vdd tap_slice_load_high
xload2_6_13 node2 code6_b vdd tap_slice_load_high
xload2_6_14 node2 code6_b vdd tap_slice_load_high
xload2_6_15 node2 code6_b vdd tap_slice_load_high
xload2_6_16 node2 code6_b vdd tap_slice_load_high
xload2_6_17 node2 code6_b vdd tap_slice_load_high
xload2_6_18 node2 code6_b vdd tap_slice_load_high
xload2_6_19 node2 code6_b vdd tap_slice_load_high
xload2_6_20 node2 code6_b vdd tap_slice_load_high
xload2_6_21 node2 code6_b vdd tap_slice_load_high
xload2_6_22 node2 code6_b vdd tap_slice_load_high
xload2_6_23 node2 code6_b vdd tap_slice_load_high
xload2_6_24 node2 code6_b vdd tap_slice_load_high
xload2_6_25 node2 code6_b vdd tap_slice_load_high
xload2_6_26 node2 code6_b vdd tap_slice_load_high
xload2_6_27 node2 code6_b vdd tap_slice_load_high
xload2_6_28 node2 code6_b vdd tap_slice_load_high
xload2_6_29 node2 code6_b vdd tap_slice_load_high
xload2_6_30 node2 code6_b vdd tap_slice_load_high
xload2_6_31 node2 code6_b vdd tap_slice_load_high

* LATCH CLOCK BUFFER
* weak nmos, so dly rises as soon as node2 falls past vdd - |vtp| and the trip point does not move
* with vdd
xclkn dly node2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 16 um, because dly carries 20 fF of drawn wire to the latch and the launch catcher
xclkp dly node2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT SWAP
* static, minimum
xswapinvn swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xswapinvp swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* a few ps of rc into the latch gate
xswapan latch_p swap_b inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* carries the 1.1 to 1.5 V common mode
xswapap latch_p swap inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a few ps of rc into the latch gate
xswapbn latch_p swap inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* carries the 1.1 to 1.5 V common mode
xswapbp latch_p swap_b inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a few ps of rc into the latch gate
xswapcn latch_n swap_b inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* carries the 1.1 to 1.5 V common mode
xswapcp latch_n swap inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a few ps of rc into the latch gate
xswapdn latch_n swap inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* carries the 1.1 to 1.5 V common mode
xswapdp latch_n swap_b inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM LATCH
* Evaluates while dly is high. out_m falls when latch_p is above latch_n.
* 1.5x the pair, for an aperture near 30 ps at ss
xtail tail dly vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* w=4, twice the first cut, against the drains' drawn wire; w=2 gave 11 mV of offset sigma and
* about 10 mV of common-mode kickback on the schematic
xinputp drain_p latch_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to inputp
xinputn drain_n latch_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* regeneration, 2 um against 12 to 14 fF of drawn wire on out_m and out_q
xcrossnp out_m out_q drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to crossnp
xcrossnn out_q out_m drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration
xcrosspp out_m out_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to crosspp
xcrosspn out_q out_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge, complete within a 0.7 ns low phase at ss against 12 fF of drawn wire
xresetm out_m dly vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* precharge, as resetm
xresetq out_q dly vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* precharge, twice the minimum against the drains' drawn wire
xresetp drain_p dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge, as resetp
xresetn drain_n dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OFFSET TRIM
* Signed trim is (trim4 ? -1 : +1) * trim[3:0]. A positive value loads drain_n, so the latch says high
* more readily and its offset rises by about 6 mV a step. Every bit and side drives its nmos varactors
* through an inverter of its own, so a varactor channel never floats and sees one driver whatever the
* sign. NAND drivers, with one or two pull-ups on, put 4 mV between +0 and -0.
* static, minimum
xsigninvn trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos
xsigninvp trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xtriminvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos
xtriminvp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xtriminvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos
xtriminvp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xtriminvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos
xtriminvp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xtriminvn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos
xtriminvp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor, 0.6 um wide so 15 steps cover 4 sigma at ss, 1 unit for bit 0
xtrimc0p trimctl0p drain_p trimctl0p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* nor, bit 0 of a negative code
xtrimna0p trimen0p trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, minimum
xtrimnb0p trimen0p trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, stacked pull-up
xtrimpa0p trimmid0p trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, stacked pull-up
xtrimpb0p trimen0p trim4_b trimmid0p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor driver, minimum
xtrimdn0p trimctl0p trimen0p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the off varactors
xtrimdp0p trimctl0p trimen0p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* varactor, 0.6 um wide so 15 steps cover 4 sigma at ss, 2 units for bit 1
xtrimc1p trimctl1p drain_p trimctl1p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2
* nor, bit 1 of a negative code
xtrimna1p trimen1p trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, minimum
xtrimnb1p trimen1p trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, stacked pull-up
xtrimpa1p trimmid1p trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, stacked pull-up
xtrimpb1p trimen1p trim4_b trimmid1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor driver, minimum
xtrimdn1p trimctl1p trimen1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the off varactors
xtrimdp1p trimctl1p trimen1p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* varactor, 0.6 um wide so 15 steps cover 4 sigma at ss, 4 units for bit 2
xtrimc2p trimctl2p drain_p trimctl2p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4
* nor, bit 2 of a negative code
xtrimna2p trimen2p trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, minimum
xtrimnb2p trimen2p trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, stacked pull-up
xtrimpa2p trimmid2p trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, stacked pull-up
xtrimpb2p trimen2p trim4_b trimmid2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor driver, scaled with the 4 units so the channel charge moves the node as little as bit 0's
xtrimdn2p trimctl2p trimen2p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds the off varactors
xtrimdp2p trimctl2p trimen2p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor, 0.6 um wide so 15 steps cover 4 sigma at ss, 8 units for bit 3
xtrimc3p trimctl3p drain_p trimctl3p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
* nor, bit 3 of a negative code
xtrimna3p trimen3p trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, minimum
xtrimnb3p trimen3p trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, stacked pull-up
xtrimpa3p trimmid3p trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, stacked pull-up
xtrimpb3p trimen3p trim4_b trimmid3p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor driver, scaled with the 8 units so the channel charge moves the node as little as bit 0's
xtrimdn3p trimctl3p trimen3p vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* holds the off varactors
xtrimdp3p trimctl3p trimen3p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* varactor, 0.6 um wide so 15 steps cover 4 sigma at ss, 1 unit for bit 0
xtrimc0n trimctl0n drain_n trimctl0n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* nor, bit 0 of a positive code
xtrimna0n trimen0n trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, minimum
xtrimnb0n trimen0n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, stacked pull-up
xtrimpa0n trimmid0n trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, stacked pull-up
xtrimpb0n trimen0n trim4 trimmid0n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor driver, minimum
xtrimdn0n trimctl0n trimen0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the off varactors
xtrimdp0n trimctl0n trimen0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* varactor, 0.6 um wide so 15 steps cover 4 sigma at ss, 2 units for bit 1
xtrimc1n trimctl1n drain_n trimctl1n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2
* nor, bit 1 of a positive code
xtrimna1n trimen1n trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, minimum
xtrimnb1n trimen1n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, stacked pull-up
xtrimpa1n trimmid1n trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, stacked pull-up
xtrimpb1n trimen1n trim4 trimmid1n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor driver, minimum
xtrimdn1n trimctl1n trimen1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the off varactors
xtrimdp1n trimctl1n trimen1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* varactor, 0.6 um wide so 15 steps cover 4 sigma at ss, 4 units for bit 2
xtrimc2n trimctl2n drain_n trimctl2n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=4
* nor, bit 2 of a positive code
xtrimna2n trimen2n trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, minimum
xtrimnb2n trimen2n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, stacked pull-up
xtrimpa2n trimmid2n trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, stacked pull-up
xtrimpb2n trimen2n trim4 trimmid2n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor driver, scaled with the 4 units so the channel charge moves the node as little as bit 0's
xtrimdn2n trimctl2n trimen2n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds the off varactors
xtrimdp2n trimctl2n trimen2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor, 0.6 um wide so 15 steps cover 4 sigma at ss, 8 units for bit 3
xtrimc3n trimctl3n drain_n trimctl3n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
* nor, bit 3 of a positive code
xtrimna3n trimen3n trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, minimum
xtrimnb3n trimen3n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor, stacked pull-up
xtrimpa3n trimmid3n trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor, stacked pull-up
xtrimpb3n trimen3n trim4 trimmid3n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* varactor driver, scaled with the 8 units so the channel charge moves the node as little as bit 0's
xtrimdn3n trimctl3n trimen3n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* holds the off varactors
xtrimdp3n trimctl3n trimen3n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SR LATCH
* Inverters isolate the latch outputs from the NOR latch. Driven directly, the held state loaded out_m
* and out_q unequally and gave 60 mV of hysteresis. The buffers and the NOR latch are three to four
* times the minimum, because with minimum devices and the drawn wire on hold the decision reached t
* 1.4 ns after the latch clock.
* equal load on both outputs
xbufmn set out_m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* twice the nmos
xbufmp set out_m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* equal load on both outputs
xbufqn clear out_q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* twice the nmos
xbufqp clear out_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* nor
xsetn1 hold clear vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nor
xsetn2 hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nor, stacked pull-up
xsetp1 set_mid clear vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* nor, stacked pull-up
xsetp2 hold hold_b set_mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* nor
xresetn1 hold_b set vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nor
xresetn2 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nor, stacked pull-up
xresetp1 reset_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* nor, stacked pull-up
xresetp2 hold_b hold reset_mid vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* OUTPUT
* t is hold with swap low and its inverse with swap high, so t is high for an input still high either way.
* The mux takes hold_b or hold straight from the NOR latch, so with swap low t follows the first NOR
* to switch on a high decision, and no inverter stands between the latch and the mux.
* pass gate, swap low
xselan select swap_b hold_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pass gate, swap low
xselap select swap hold_b vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* pass gate, swap high
xselbn select swap hold vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pass gate, swap high
xselbp select swap_b hold vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* drives the decoder's input inverter and its wire
xoutn t select vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* twice the nmos
xoutp t select vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends tap_slice

* Delay line stage whose node rises on the timing edge
.subckt tap_slice_rise out in reset pbias vdd vss
* switch, a small drop at the full source current
xswitch out in starve vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* starving source, units of the pmos diode
xsource starve pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=44
* reset, clears 64 units of 2.4 um within the dly high time
xreset out reset vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends tap_slice_rise

* Delay line stage whose node falls on the timing edge
.subckt tap_slice_fall out in reset_b nbias vdd vss
* switch, a small drop at the full source current
xswitch out in starve vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* starving source, units of the nmos diode
xsource starve nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
* reset, clears 63 units of 2.4 um within the dly high time against the starved pull-down
xreset out reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends tap_slice_fall

* Load unit of a node that rests low. The switch grounds the bottom plate; when it is open the plate
* follows the node upward and never passes a rail.
.subckt tap_slice_load_low node code vss
* minimum, because its open capacitance loads code 0
xswitch plate code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2.4 um square. Each open unit still loads its node through its floating plate, whose drawn
* fringe and switch junction come to about 1.5 fF, so the unit must be large against that for code 0
* to meet its budget at ss while code 127 still reaches its own at ff.
xunit node plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
.ends tap_slice_load_low

* The unit of bit 0, alone on an empty node at code 1. A minimum switch would delay its charge
* against the fast edge of an unloaded node and make the step from code 0 nearly nil.
.subckt tap_slice_load_first node code vss
xswitch plate code vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit node plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
.ends tap_slice_load_first

* Load unit of a node that rests high, the mirror of the low unit
.subckt tap_slice_load_high node code_b vdd
* about the resistance of the nmos switch
xswitch plate code_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xunit node plate sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
.ends tap_slice_load_high
