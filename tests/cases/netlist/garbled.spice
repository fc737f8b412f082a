.subckt cell a g vss
x1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=one ps=4 w=0.84 l=0.15
.ends cell
