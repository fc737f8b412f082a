* switched capacitor units: three alike (one written source first), one on another gate, one whose
* plate reaches a second transistor, one whose plate is a port, and the parasitics among them
.subckt bank node code other vss port
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
xsw1 plate1 code vss vss sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.4 ps=1.4 w=0.42 l=0.15
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
xsw2 vss code plate2 vss sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.4 ps=1.4 w=0.42 l=0.15
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xsw3 plate3 code vss vss sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.4 ps=1.4 w=0.42 l=0.15
xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
xsw4 plate4 other vss vss sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.4 ps=1.4 w=0.42 l=0.15
xcap5 node plate5 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
xsw5 plate5 code vss vss sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.4 ps=1.4 w=0.42 l=0.15
xsense plate5 plate5 vss vss sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.4 ps=1.4 w=0.42 l=0.15
xcap6 node port sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
xsw6 port code vss vss sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.4 ps=1.4 w=0.42 l=0.15
c12 plate1 plate2 0.1f
c13 plate3 plate1 0.2f
c1n plate1 node 0.4f
c2n plate2 node 0.5f
c24 plate2 plate4 0.3f
c3v vss plate3 0.6f
.ends bank
