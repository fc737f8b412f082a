.subckt deserialiser sym1 sym0 launch load word7 word6 word5 word4 word3 word2 word1 word0 vdd vss

* SHIFT FLIP-FLOP
* Static master-slave, rising edge. The clock enters through one small inverter
* because launch also clocks the divider and the three delay lines.
.subckt deserialiser_dff d clk q vdd vss
* min, the only load on launch
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min, six local gates
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min, isolates the master from the route
xm5 datab d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm6 datab d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min pass gate, open while clk is low
xm7 datab clkb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, open while clk is low
xm8 datab clkp master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, one load
xm9 master_q master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm10 master_q master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min keeper, clocked off while the pass gate is open
xm11 master_keep_p master_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm12 master clkb master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm13 master clkp master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm14 master_keep_n master_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, open while clk is high
xm15 master_q clkp slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, open while clk is high
xm16 master_q clkb slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, two loads
xm17 slave_q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm18 slave_q slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min keeper, clocked off while the pass gate is open
xm19 slave_keep_p slave_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm20 slave clkp slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm21 slave clkb slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm22 slave_keep_n slave_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, next stage and one word mux
xm23 q slave_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm24 q slave_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends deserialiser_dff

* WORD FLIP-FLOP WITH LOAD ENABLE
* The same flip-flop behind an AOI22 that holds q unless load is set. load
* changes just after the launch edge that clocks this register, so the mux
* settles long before the next edge.
.subckt deserialiser_dffe d load loadb clk q vdd vss
* min, the only load on launch
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min, six local gates
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm5 datab load mux_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm6 mux_n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm7 datab loadb mux_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm8 mux_n2 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 1.5x the n for equal edges
xm9 mux_p load vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 1.5x the n for equal edges
xm10 mux_p d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 1.5x the n for equal edges
xm11 datab loadb mux_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 1.5x the n for equal edges
xm12 datab q mux_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* min pass gate, open while clk is low
xm13 datab clkb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, open while clk is low
xm14 datab clkp master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, one load
xm15 master_q master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm16 master_q master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min keeper, clocked off while the pass gate is open
xm17 master_keep_p master_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm18 master clkb master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm19 master clkp master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm20 master_keep_n master_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, open while clk is high
xm21 master_q clkp slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, open while clk is high
xm22 master_q clkb slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, two loads
xm23 slave_q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x n for equal edges
xm24 slave_q slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min keeper, clocked off while the pass gate is open
xm25 slave_keep_p slave_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm26 slave clkp slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm27 slave clkb slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min keeper
xm28 slave_keep_n slave_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x min, 10 fF of logic input and route
xm29 q slave_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x the n for equal edges
xm30 q slave_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends deserialiser_dffe

* LOAD ENABLE
* 2x min, eight mux inputs
xm1 loadb load vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x the n for equal edges
xm2 loadb load vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* SHIFT REGISTER, NEWEST SYMBOL IN STAGE 1
xshift1_1 sym1 launch shift1_1 vdd vss deserialiser_dff
xshift1_0 sym0 launch shift1_0 vdd vss deserialiser_dff
xshift2_1 shift1_1 launch shift2_1 vdd vss deserialiser_dff
xshift2_0 shift1_0 launch shift2_0 vdd vss deserialiser_dff
xshift3_1 shift2_1 launch shift3_1 vdd vss deserialiser_dff
xshift3_0 shift2_0 launch shift3_0 vdd vss deserialiser_dff
xshift4_1 shift3_1 launch shift4_1 vdd vss deserialiser_dff
xshift4_0 shift3_0 launch shift4_0 vdd vss deserialiser_dff

* WORD REGISTER, OLDEST SYMBOL IN WORD7 AND WORD6
xword7 shift4_1 load loadb launch word7 vdd vss deserialiser_dffe
xword6 shift4_0 load loadb launch word6 vdd vss deserialiser_dffe
xword5 shift3_1 load loadb launch word5 vdd vss deserialiser_dffe
xword4 shift3_0 load loadb launch word4 vdd vss deserialiser_dffe
xword3 shift2_1 load loadb launch word3 vdd vss deserialiser_dffe
xword2 shift2_0 load loadb launch word2 vdd vss deserialiser_dffe
xword1 shift1_1 load loadb launch word1 vdd vss deserialiser_dffe
xword0 shift1_0 load loadb launch word0 vdd vss deserialiser_dffe

.ends deserialiser
