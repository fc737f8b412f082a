.subckt word_divider launch load clk_word vdd vss

* COUNTER LATCH
* Pass gate and inverter. A low is held by an n stack that is clocked off while
* the pass gate is open, a high by a long p that the pass gate overdrives.
.subckt word_divider_latch d pass passb q vdd vss
* min pass gate
xm1 d pass store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate
xm2 d passb store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, two gates
xm3 q store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm4 q store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min keeper
xm5 store q keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper, off while the pass gate is open
xm6 keep_n passb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=1 keeper, a tenth of the pass gate
xm7 store q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends word_divider_latch

* CAPTURE DELAY
* The latches' decisions reach sym1 and sym0 up to 2.07 ns after launch at ss with the drawn slice,
* past the next launch edge, and the earliest change of the next symbol comes 1.4 ns after it. The
* counter runs on capture, launch delayed by six inverters (0.49 ns at ss, 0.38 ns at tt and
* 0.30 ns at ff), so the capture edge falls in the middle of that window and tracks the corner. The
* deserialiser has the same chain, so load keeps its place in the cycle.
* input, min
xcd1n capture1 launch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos
xcd1p capture1 launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* l = 0.3, the delay of the chain
xcd2n capture2 capture1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2p capture2 capture1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd3n capture3 capture2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd3p capture3 capture2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd4n capture4 capture3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd4p capture4 capture3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd5n capture5 capture4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd5p capture5 capture4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output, sharp edges into the clock buffer
xcd6n capture capture5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd6p capture capture5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CLOCK PHASES
* min, four pass gates and two keepers a phase
xm1 clkb capture vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm2 clkb capture vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min, four pass gates and two keepers
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* JOHNSON COUNTER
* Two bits have four states and all of them lie on the count cycle
* 00, 01, 11, 10, so the counter starts from any power-up state.
xmaster0 next0 clkb clkp master0 vdd vss word_divider_latch
xslave0 master0 clkp clkb count0 vdd vss word_divider_latch
xmaster1 count0 clkb clkp master1 vdd vss word_divider_latch
xslave1 master1 clkp clkb count1 vdd vss word_divider_latch
* 2x min, counter input, load gate and clock driver
xm5 next0 count1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm6 next0 count1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* LOAD DECODE
* Load is set in state 10, so the word register loads on the edge into 00 and
* clk_word rises two launches later, on the edge into 11.
* min, one inverter in the deserialiser
xm7 load next0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min
xm8 load count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2-stack, 3x min for the route
xm9 load next0 load_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 3x min for the route
xm10 load_p count0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* WORD CLOCK DRIVER
* 2x min, 10 fF of logic input and route
xm11 clk_word next0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x the n for equal edges
xm12 clk_word next0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends word_divider
