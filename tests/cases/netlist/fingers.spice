* two fingers in parallel, a swapped pair, and fingers that must stay apart
.subckt cell a b g vdd vss
x1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=3 w=0.84 l=0.15
x2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=3 w=0.84 l=0.15
x3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=2 pd=6 as=1 ps=5 w=4 l=0.25
x4 vdd g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=2 ps=6 w=4 l=0.25
x5 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=0.84 l=0.15
x6 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=0.42 l=0.15
x7 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=0.84 l=0.15
x8 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=0.84 l=0.15 m=4
x9 a g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=0.84 l=0.15
x10 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4
+ w=0.84 l=0.15 nf=2
x11 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=0.84 l=0.15 nf=2
x13 b g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=0.84 l=0.15
x14 b g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=5 w=0.84 l=0.15
c1 a b 1f
x12 a b sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
.ends cell
.subckt other a g vss
x20 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=0.84 l=0.15
.ends other
