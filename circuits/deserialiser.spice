.subckt deserialiser sym1 sym0 launch load word7 word6 word5 word4 word3 word2 word1 word0 vdd vss

* LATCH
* Pass gate and inverter. A low is held by an n stack that is clocked off while
* the pass gate is open, a high by a long p that the pass gate overdrives.
* q is the inverse of d.
.subckt deserialiser_latch d pass passb q vdd vss
* min pass gate
xm1 d pass store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate
xm2 d passb store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, two pass gates and the keeper
xm3 q store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm4 q store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min keeper
xm5 store q keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper, off while the pass gate is open
xm6 keep_n passb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=1 keeper, a tenth of the pass gate
xm7 store q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends deserialiser_latch

* OUTPUT LATCH
* The same latch with a 2x inverter for the word route.
.subckt deserialiser_latch_drive d pass passb q vdd vss
* min pass gate
xm1 d pass store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate
xm2 d passb store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x min, 10 fF of logic input and route
xm3 q store vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x the n for equal edges
xm4 q store vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* min keeper
xm5 store q keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper, off while the pass gate is open
xm6 keep_n passb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=1 keeper, a tenth of the pass gate
xm7 store q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends deserialiser_latch_drive

* CAPTURE DELAY
* The latches' decisions reach sym1 and sym0 up to 2.07 ns after launch at ss with the drawn slice,
* past the next launch edge, and the earliest change of the next symbol comes 1.4 ns after it. The
* clock phases and the word load window run on capture, launch delayed by six inverters (0.49 ns
* at ss, 0.38 ns at tt and 0.30 ns at ff), so the capture edge falls in the middle of that window
* and tracks the corner. The word divider has the same chain, so load keeps its place in the cycle.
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
xcd6n capture capture5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcd6p capture capture5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* CLOCK PHASES
* One buffer pair clocks all sixteen flip-flops. A master is open while capture
* is low and a slave while it is high.
* 4x min, 24 pass gates and 16 keepers a phase
xm1 clkb capture vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2x the n for equal edges
xm2 clkb capture vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
* 4x min, 24 pass gates and 16 keepers a phase
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2x the n for equal edges
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
* estimated wire
cwire_clkb clkb vss 5f
* estimated wire
cwire_clkp clkp vss 5f

* WORD LOAD WINDOW
* The word masters are open only in the low half of capture before a load edge.
* load moves while capture is high, so the window has no glitch. It closes on
* capture itself, one stage ahead of the shift outputs that feed it.
* min, one gate
xm5 loadb load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm6 loadb load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x min, closes the window fast
xm7 window capture vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x min
xm8 window loadb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, opening is not timed
xm9 window capture window_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, opening is not timed
xm10 window_p loadb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x min, eight pass gates
xm11 windowb window vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm12 windowb window vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* estimated wire
cwire_window window vss 3f
* estimated wire
cwire_windowb windowb vss 3f

* SHIFT REGISTER, NEWEST SYMBOL IN STAGE 1
xshift1_1_master sym1 clkb clkp shift1_1_mid vdd vss deserialiser_latch
xshift1_1_slave shift1_1_mid clkp clkb shift1_1 vdd vss deserialiser_latch
xshift1_0_master sym0 clkb clkp shift1_0_mid vdd vss deserialiser_latch
xshift1_0_slave shift1_0_mid clkp clkb shift1_0 vdd vss deserialiser_latch
xshift2_1_master shift1_1 clkb clkp shift2_1_mid vdd vss deserialiser_latch
xshift2_1_slave shift2_1_mid clkp clkb shift2_1 vdd vss deserialiser_latch
xshift2_0_master shift1_0 clkb clkp shift2_0_mid vdd vss deserialiser_latch
xshift2_0_slave shift2_0_mid clkp clkb shift2_0 vdd vss deserialiser_latch
xshift3_1_master shift2_1 clkb clkp shift3_1_mid vdd vss deserialiser_latch
xshift3_1_slave shift3_1_mid clkp clkb shift3_1 vdd vss deserialiser_latch
xshift3_0_master shift2_0 clkb clkp shift3_0_mid vdd vss deserialiser_latch
xshift3_0_slave shift3_0_mid clkp clkb shift3_0 vdd vss deserialiser_latch
xshift4_1_master shift3_1 clkb clkp shift4_1_mid vdd vss deserialiser_latch
xshift4_1_slave shift4_1_mid clkp clkb shift4_1 vdd vss deserialiser_latch
xshift4_0_master shift3_0 clkb clkp shift4_0_mid vdd vss deserialiser_latch
xshift4_0_slave shift4_0_mid clkp clkb shift4_0 vdd vss deserialiser_latch

* WORD REGISTER, OLDEST SYMBOL IN WORD7 AND WORD6
xword7_master shift4_1 window windowb word7_mid vdd vss deserialiser_latch
xword7_slave word7_mid clkp clkb word7 vdd vss deserialiser_latch_drive
xword6_master shift4_0 window windowb word6_mid vdd vss deserialiser_latch
xword6_slave word6_mid clkp clkb word6 vdd vss deserialiser_latch_drive
xword5_master shift3_1 window windowb word5_mid vdd vss deserialiser_latch
xword5_slave word5_mid clkp clkb word5 vdd vss deserialiser_latch_drive
xword4_master shift3_0 window windowb word4_mid vdd vss deserialiser_latch
xword4_slave word4_mid clkp clkb word4 vdd vss deserialiser_latch_drive
xword3_master shift2_1 window windowb word3_mid vdd vss deserialiser_latch
xword3_slave word3_mid clkp clkb word3 vdd vss deserialiser_latch_drive
xword2_master shift2_0 window windowb word2_mid vdd vss deserialiser_latch
xword2_slave word2_mid clkp clkb word2 vdd vss deserialiser_latch_drive
xword1_master shift1_1 window windowb word1_mid vdd vss deserialiser_latch
xword1_slave word1_mid clkp clkb word1 vdd vss deserialiser_latch_drive
xword0_master shift1_0 window windowb word0_mid vdd vss deserialiser_latch
xword0_slave word0_mid clkp clkb word0 vdd vss deserialiser_latch_drive

.ends deserialiser
