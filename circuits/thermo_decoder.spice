.subckt thermo_decoder t1 t2 t3 sel1 sel0 sym1 sym0 vdd vss

* LATCH INPUTS
* t3 decides last, so it only steers the two output AOI22 muxes. Every mux
* input is settled by t1, t2 and sel beforehand. Each latch sees one inverter.
* 2x min, one load on the latch
xm1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm2 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2x min, one load on the latch
xm3 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm4 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2x min, one load on the latch
xm5 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm6 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2x min, two output gates
xm7 t3p t3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm8 t3p t3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2x min, two gates
xm9 t1p t1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm10 t1p t1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2x min, two gates
xm11 t2p t2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm12 t2p t2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* SELECT DECODE
* count is sel 00, pick3b is low for sel 11
* min, static
xm13 count sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, static
xm14 count sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2-stack, 3x min, holds count against the AOI22 swing
xm15 count sel1 count_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 3x min
xm16 count_p sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2x min, holds countb against the AOI22 swing
xm17 countb count vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm18 countb count vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* min, static
xm19 pick3b sel1 pick3b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, static
xm20 pick3b_n sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, static
xm21 pick3b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min, static
xm22 pick3b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SYM1 WHEN T3 IS HIGH
* high = t1 | t2 when counting, t_i when picked, 1 for latch 3. The output
* muxes take it inverted.
* 3-stack, 2x min, off the t3 path
xm23 high sel1 high_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 3-stack, 2x min, off the t3 path
xm24 high t1b high_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 3-stack, 2x min, off the t3 path
xm25 high_n1 sel0 high_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 3-stack, 2x min, off the t3 path
xm26 high_n1 t2b high_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 3-stack, 2x min, off the t3 path
xm27 high_n2 pick3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm28 high sel1 high_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm29 high_p1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm30 high sel0 high_p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm31 high_p2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* min, static
xm32 high pick3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2x min, drives a mux
xm33 highb high vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm34 highb high vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* SYM1 WHEN T3 IS LOW
* lowb = not(t1 & t2) when counting, not t_i when picked, 1 for latch 3
* 3-stack, 3x min, drives a mux
xm35 lowb sel1 low_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 3-stack, 3x min, drives a mux
xm36 lowb t1p low_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 3-stack, 3x min, drives a mux
xm37 low_n1 sel0 low_n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 3-stack, 3x min, drives a mux
xm38 low_n1 t2p low_n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 3-stack, 3x min, drives a mux
xm39 low_n2 pick3b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 3x min
xm40 lowb sel1 low_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 3x min
xm41 low_p1 t1p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 3x min
xm42 lowb sel0 low_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2-stack, 3x min
xm43 low_p2 t2p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 2x min, the only pull-up for latch 3
xm44 lowb pick3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PARITY OF T1 AND T2
* 2-stack, 2x min
xm45 parityb t1p parityb_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm46 parityb_n1 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm47 parityb t1b parityb_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm48 parityb_n2 t2p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x the n for equal edges
xm49 parityb_p t1p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm50 parityb_p t2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm51 parityb t1b parityb_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm52 parityb t2p parityb_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2x min, drives a mux
xm53 parity parityb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2x n for equal edges
xm54 parity parityb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* SYM0 MUX INPUTS
* Counting, sym0 is the parity of t1 and t2 toggled by t3. In a training mode
* it takes the sym1 inputs instead. count is static, so these pass gates
* are settled long before t3.
* min pass gate, static select
xm55 parity count odd_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, static select
xm56 parity countb odd_high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, static select
xm57 highb countb odd_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, static select
xm58 highb count odd_high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, static select
xm59 parityb count odd_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, static select
xm60 parityb countb odd_low vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, static select
xm61 lowb countb odd_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min pass gate, static select
xm62 lowb count odd_low vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT MUXES ON T3, AOI22
* sym = not(t3 & x_high | not t3 & x_low), with inputs that only drive gates
* 2-stack, 2x min
xm63 sym1 t3p sym1_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm64 sym1_n1 highb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm65 sym1 t3b sym1_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm66 sym1_n2 lowb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x the n for equal edges
xm67 sym1_p t3p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm68 sym1_p highb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm69 sym1 t3b sym1_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm70 sym1 lowb sym1_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x min
xm71 sym0 t3p sym0_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm72 sym0_n1 odd_high vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm73 sym0 t3b sym0_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x min
xm74 sym0_n2 odd_low vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 2-stack, 2x the n for equal edges
xm75 sym0_p t3p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm76 sym0_p odd_high vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm77 sym0 t3b sym0_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* 2-stack, 2x the n for equal edges
xm78 sym0 odd_low sym0_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends thermo_decoder
