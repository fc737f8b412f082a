.subckt tap_slice launch inp inn code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 swap dly t ibias vdd vss

* BIAS
* wide diode, low overdrive leaves the starving sources saturated
xbiasn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copies the tap current into the pmos diode
xbiasm pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos diode, same overdrive as the nmos one
xbiasp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds ibias against the kick of eight source gates
xdecapn vss ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tied to vdd so pbias follows supply ripple
xdecapp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* STARVED LINE
* Every stage is starved on both edges, so the pulse keeps its width. Sources run 10x the diode, about 200 uA.
* switch, strong against the source
xstage1n node1 launch starve_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starving source, 9.5x the diode
xstage1sn starve_n1 ibias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
* switch, twice the nmos
xstage1p node1 launch starve_p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starving source, matched to the nmos current
xstage1sp starve_p1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.15 ad=25.23 as=25.23 pd=174.58 ps=174.58
* switch, strong against the source
xstage2n node2 node1 starve_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starving source, 9.5x the diode
xstage2sn starve_n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
* switch, twice the nmos
xstage2p node2 node1 starve_p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starving source, matched to the nmos current
xstage2sp starve_p2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.15 ad=25.23 as=25.23 pd=174.58 ps=174.58
* switch, strong against the source
xstage3n node3 node2 starve_n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starving source, 9.5x the diode
xstage3sn starve_n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
* switch, twice the nmos
xstage3p node3 node2 starve_p3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starving source, matched to the nmos current
xstage3sp starve_p3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.15 ad=25.23 as=25.23 pd=174.58 ps=174.58
* switch, strong against the source
xstage4n node4 node3 starve_n4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starving source, 9.5x the diode
xstage4sn starve_n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
* switch, twice the nmos
xstage4p node4 node3 starve_p4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starving source, matched to the nmos current
xstage4sp starve_p4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.15 ad=25.23 as=25.23 pd=174.58 ps=174.58
* switch, strong against the source
xstage5n node5 node4 starve_n5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starving source, 9.5x the diode
xstage5sn starve_n5 ibias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
* switch, twice the nmos
xstage5p node5 node4 starve_p5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starving source, matched to the nmos current
xstage5sp starve_p5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.15 ad=25.23 as=25.23 pd=174.58 ps=174.58
* switch, strong against the source
xstage6n node6 node5 starve_n6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starving source, 9.5x the diode
xstage6sn starve_n6 ibias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
* switch, twice the nmos
xstage6p node6 node5 starve_p6 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starving source, matched to the nmos current
xstage6sp starve_p6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.15 ad=25.23 as=25.23 pd=174.58 ps=174.58
* switch, strong against the source
xstage7n node7 node6 starve_n7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starving source, 9.5x the diode
xstage7sn starve_n7 ibias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
* switch, twice the nmos
xstage7p node7 node6 starve_p7 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starving source, matched to the nmos current
xstage7sp starve_p7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.15 ad=25.23 as=25.23 pd=174.58 ps=174.58
* switch, strong against the source
xstage8n node8 node7 starve_n8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* starving source, 9.5x the diode
xstage8sn starve_n8 ibias vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58
* switch, twice the nmos
xstage8p node8 node7 starve_p8 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* starving source, matched to the nmos current
xstage8sp starve_p8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=87 l=0.15 ad=25.23 as=25.23 pd=174.58 ps=174.58

* CODE INVERTERS
* static, minimum
xcodeinv0n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xcodeinv0p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xcodeinv1n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xcodeinv1p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xcodeinv2n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xcodeinv2p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xcodeinv3n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xcodeinv3p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xcodeinv4n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xcodeinv4p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xcodeinv5n code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xcodeinv5p code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* static, minimum
xcodeinv6n code6_b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xcodeinv6p code6_b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SWITCHED LOADS
* Each switch grounds the bottom plate of 2 unit MIM caps (0.8 x 0.8 um), so every bit has the same switch
* time constant. Even nodes rest low and use nmos switches to vss, odd nodes rest high and use pmos switches
* to vdd, so a floating bottom plate never swings past a junction. A code must change only while the line
* is idle, or the next edge sees a clamped plate. Bits 4 to 6 load every node alike, because the delay of a
* node grows a little faster than its load and uneven loading made the steps at codes 80 and 112 negative.
* Bits 0 to 3 sit on a few nodes only, whose weight per unit differs from the average, so their capacitors
* are sized off the 0.8 um unit until every carry step is positive at tt, ss and ff.
* bit 6, 2 units, 3x nmos width for the same resistance
xsw1_0 plate1_0 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap1_0 node1 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw1_1 plate1_1 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap1_1 node1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw1_2 plate1_2 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap1_2 node1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw1_3 plate1_3 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap1_3 node1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units, 3x nmos width for the same resistance
xsw1_4 plate1_4 code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 5 load, 2 units
xcap1_4 node1 plate1_4 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units, 3x nmos width for the same resistance
xsw1_5 plate1_5 code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 5 load, 2 units
xcap1_5 node1 plate1_5 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 4, 2 units, 3x nmos width for the same resistance
xsw1_6 plate1_6 code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 4 load, 2 units
xcap1_6 node1 plate1_6 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 3, 2 units, 3x nmos width for the same resistance
xsw1_7 plate1_7 code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 3 load, 2 units of 0.83 um, 8 % over unit so bit 3 outweighs bits 0 to 2 at high codes
xcap1_7 node1 plate1_7 sky130_fd_pr__cap_mim_m3_1 w=0.83 l=0.83 m=2
* bit 6, 2 units
xsw2_0 plate2_0 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap2_0 node2 plate2_0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw2_1 plate2_1 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap2_1 node2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw2_2 plate2_2 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap2_2 node2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw2_3 plate2_3 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap2_3 node2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units
xsw2_4 plate2_4 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5 load, 2 units
xcap2_4 node2 plate2_4 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units
xsw2_5 plate2_5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5 load, 2 units
xcap2_5 node2 plate2_5 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 4, 2 units
xsw2_6 plate2_6 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4 load, 2 units
xcap2_6 node2 plate2_6 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw3_0 plate3_0 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap3_0 node3 plate3_0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw3_1 plate3_1 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap3_1 node3 plate3_1 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw3_2 plate3_2 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap3_2 node3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw3_3 plate3_3 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap3_3 node3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units, 3x nmos width for the same resistance
xsw3_4 plate3_4 code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 5 load, 2 units
xcap3_4 node3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units, 3x nmos width for the same resistance
xsw3_5 plate3_5 code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 5 load, 2 units
xcap3_5 node3 plate3_5 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 4, 2 units, 3x nmos width for the same resistance
xsw3_6 plate3_6 code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 4 load, 2 units
xcap3_6 node3 plate3_6 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 3, 2 units, 3x nmos width for the same resistance
xsw3_7 plate3_7 code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 3 load, 2 units of 0.83 um, 8 % over unit so bit 3 outweighs bits 0 to 2 at high codes
xcap3_7 node3 plate3_7 sky130_fd_pr__cap_mim_m3_1 w=0.83 l=0.83 m=2
* bit 6, 2 units
xsw4_0 plate4_0 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap4_0 node4 plate4_0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw4_1 plate4_1 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap4_1 node4 plate4_1 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw4_2 plate4_2 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap4_2 node4 plate4_2 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw4_3 plate4_3 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap4_3 node4 plate4_3 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units
xsw4_4 plate4_4 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5 load, 2 units
xcap4_4 node4 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units
xsw4_5 plate4_5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5 load, 2 units
xcap4_5 node4 plate4_5 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 4, 2 units
xsw4_6 plate4_6 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4 load, 2 units
xcap4_6 node4 plate4_6 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 2, 2 units
xsw4_7 plate4_7 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2 load, 2 units of 0.785 um, trimmed with bits 0 and 1 against bit 3
xcap4_7 node4 plate4_7 sky130_fd_pr__cap_mim_m3_1 w=0.785 l=0.785 m=2
* bit 0, 1 unit, twice the length keeps the time constant
xsw4_8 plate4_8 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0 load, 1 unit of 0.77 um, trimmed with bit 1
xcap4_8 node4 plate4_8 sky130_fd_pr__cap_mim_m3_1 w=0.77 l=0.77
* bit 6, 2 units, 3x nmos width for the same resistance
xsw5_0 plate5_0 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap5_0 node5 plate5_0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw5_1 plate5_1 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap5_1 node5 plate5_1 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw5_2 plate5_2 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap5_2 node5 plate5_2 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw5_3 plate5_3 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap5_3 node5 plate5_3 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units, 3x nmos width for the same resistance
xsw5_4 plate5_4 code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 5 load, 2 units
xcap5_4 node5 plate5_4 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units, 3x nmos width for the same resistance
xsw5_5 plate5_5 code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 5 load, 2 units
xcap5_5 node5 plate5_5 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 4, 2 units, 3x nmos width for the same resistance
xsw5_6 plate5_6 code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 4 load, 2 units
xcap5_6 node5 plate5_6 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 2, 2 units, 3x nmos width for the same resistance
xsw5_7 plate5_7 code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 2 load, 2 units of 0.785 um, trimmed with bits 0 and 1 against bit 3
xcap5_7 node5 plate5_7 sky130_fd_pr__cap_mim_m3_1 w=0.785 l=0.785 m=2
* bit 6, 2 units
xsw6_0 plate6_0 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap6_0 node6 plate6_0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw6_1 plate6_1 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap6_1 node6 plate6_1 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw6_2 plate6_2 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap6_2 node6 plate6_2 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw6_3 plate6_3 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap6_3 node6 plate6_3 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units
xsw6_4 plate6_4 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5 load, 2 units
xcap6_4 node6 plate6_4 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units
xsw6_5 plate6_5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5 load, 2 units
xcap6_5 node6 plate6_5 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 4, 2 units
xsw6_6 plate6_6 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4 load, 2 units
xcap6_6 node6 plate6_6 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 3, 2 units
xsw6_7 plate6_7 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3 load, 2 units of 0.83 um, 8 % over unit so bit 3 outweighs bits 0 to 2 at high codes
xcap6_7 node6 plate6_7 sky130_fd_pr__cap_mim_m3_1 w=0.83 l=0.83 m=2
* bit 1, 2 units
xsw6_8 plate6_8 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1 load, 2 units of 0.74 um, 14 % under unit because node 6 weighs more at high codes
xcap6_8 node6 plate6_8 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw7_0 plate7_0 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap7_0 node7 plate7_0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw7_1 plate7_1 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap7_1 node7 plate7_1 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw7_2 plate7_2 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap7_2 node7 plate7_2 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units, 3x nmos width for the same resistance
xsw7_3 plate7_3 code6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 6 load, 2 units
xcap7_3 node7 plate7_3 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units, 3x nmos width for the same resistance
xsw7_4 plate7_4 code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 5 load, 2 units
xcap7_4 node7 plate7_4 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units, 3x nmos width for the same resistance
xsw7_5 plate7_5 code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 5 load, 2 units
xcap7_5 node7 plate7_5 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 4, 2 units, 3x nmos width for the same resistance
xsw7_6 plate7_6 code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* bit 4 load, 2 units
xcap7_6 node7 plate7_6 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw8_0 plate8_0 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap8_0 node8 plate8_0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw8_1 plate8_1 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap8_1 node8 plate8_1 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw8_2 plate8_2 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap8_2 node8 plate8_2 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 6, 2 units
xsw8_3 plate8_3 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 6 load, 2 units
xcap8_3 node8 plate8_3 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units
xsw8_4 plate8_4 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5 load, 2 units
xcap8_4 node8 plate8_4 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 5, 2 units
xsw8_5 plate8_5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5 load, 2 units
xcap8_5 node8 plate8_5 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 4, 2 units
xsw8_6 plate8_6 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4 load, 2 units
xcap8_6 node8 plate8_6 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8 m=2
* bit 3, 2 units
xsw8_7 plate8_7 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3 load, 2 units of 0.83 um, 8 % over unit so bit 3 outweighs bits 0 to 2 at high codes
xcap8_7 node8 plate8_7 sky130_fd_pr__cap_mim_m3_1 w=0.83 l=0.83 m=2

* LATCH CLOCK BUFFER
* small, so node8 stays light
xclk1n clk_b node8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nmos
xclk1p clk_b node8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the latch clock and the dly port
xclk2n dly clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the nmos
xclk2p dly clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT SWAP
* static, minimum
xswapinvn swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xswapinvp swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* a few ps of rc into the latch gate
xswapan latch_p swap_b inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* carries the 1.1 to 1.5 V common mode
xswapap latch_p swap inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a few ps of rc into the latch gate
xswapbn latch_p swap inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* carries the 1.1 to 1.5 V common mode
xswapbp latch_p swap_b inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a few ps of rc into the latch gate
xswapcn latch_n swap_b inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* carries the 1.1 to 1.5 V common mode
xswapcp latch_n swap inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a few ps of rc into the latch gate
xswapdn latch_n swap inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* carries the 1.1 to 1.5 V common mode
xswapdp latch_n swap_b inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRONGARM LATCH
* Evaluates while dly is high. out_m falls when latch_p is above latch_n.
* resolves in well under the dly high time
xtail tail dly vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small pair keeps kickback into the ctle low
xinputp drain_p latch_p tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to inputp
xinputn drain_n latch_n tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regeneration, same width as the pair
xcrossnp out_m out_q drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to crossnp
xcrossnn out_q out_m drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regeneration
xcrosspp out_m out_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to crosspp
xcrosspn out_q out_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge, minimum
xresetm out_m dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge, minimum
xresetq out_q dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge, minimum
xresetp drain_p dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge, minimum
xresetn drain_n dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OFFSET TRIM
* trim4 low loads drain_p, trim4 high loads drain_n. trim3 to trim0 add 8, 4, 2 and 1 unit caps.
* static, minimum
xsigninvn trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xsigninvp trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* unit gate cap, 1 of them
xtrimc0p trimcap0p drain_p trimcap0p vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* size bit, one per unit
xtrimb0p trimcap0p trim0 trimmid0p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sign select, one per unit
xtrims0p trimmid0p trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit gate cap, 1 of them
xtrimc0n trimcap0n drain_n trimcap0n vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* size bit, one per unit
xtrimb0n trimcap0n trim0 trimmid0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sign select, one per unit
xtrims0n trimmid0n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit gate cap, 2 of them
xtrimc1p trimcap1p drain_p trimcap1p vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=2
* size bit, one per unit
xtrimb1p trimcap1p trim1 trimmid1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
* sign select, one per unit
xtrims1p trimmid1p trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
* unit gate cap, 2 of them
xtrimc1n trimcap1n drain_n trimcap1n vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=2
* size bit, one per unit
xtrimb1n trimcap1n trim1 trimmid1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
* sign select, one per unit
xtrims1n trimmid1n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
* unit gate cap, 4 of them
xtrimc2p trimcap2p drain_p trimcap2p vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=4
* size bit, one per unit
xtrimb2p trimcap2p trim2 trimmid2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* sign select, one per unit
xtrims2p trimmid2p trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* unit gate cap, 4 of them
xtrimc2n trimcap2n drain_n trimcap2n vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=4
* size bit, one per unit
xtrimb2n trimcap2n trim2 trimmid2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* sign select, one per unit
xtrims2n trimmid2n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* unit gate cap, 8 of them
xtrimc3p trimcap3p drain_p trimcap3p vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=8
* size bit, one per unit
xtrimb3p trimcap3p trim3 trimmid3p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
* sign select, one per unit
xtrims3p trimmid3p trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
* unit gate cap, 8 of them
xtrimc3n trimcap3n drain_n trimcap3n vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=8
* size bit, one per unit
xtrimb3n trimcap3n trim3 trimmid3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
* sign select, one per unit
xtrims3n trimmid3n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* SR LATCH
* stacked pair, twice minimum
xsetn1 hold out_m set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair, twice minimum
xsetn2 set_mid hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-up
xsetp1 hold out_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-up
xsetp2 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair, twice minimum
xresetn1 hold_b out_q reset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair, twice minimum
xresetn2 reset_mid hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-up
xresetp1 hold_b out_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-up
xresetp2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT
* t is hold with swap low and its inverse with swap high, so t is high for an input still high either way.
* minimum
xholdinvn hold_inv hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nmos for equal edges
xholdinvp hold_inv hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass gate, minimum
xselan select swap_b hold_inv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate
xselap select swap hold_inv vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass gate, minimum
xselbn select swap hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate
xselbp select swap_b hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives a few decoder gates
xoutn t select vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nmos
xoutp t select vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends tap_slice
