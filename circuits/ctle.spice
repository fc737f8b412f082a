.subckt ctle pad vtt outp outn boost1 boost0 ibias vdd vss

* BIAS
* Part of the mirror current comes from vdd through a poly resistor, so the
* tail current rises with vdd and falls as the load resistance rises. This
* holds the output common mode within 1.24 to 1.44 V over the corners.
* 8 fingers of the tail unit, 20 uA from ibias plus the replica current
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 20 kohm, 55 uA at tt
xrbias vdd ibias vss sky130_fd_pr__res_high_po w=0.35 l=19.5

* INPUT PAIR
* Low-threshold because vtt is 0.855 V at ss and the pad sits 0.2 V below it
* in a low symbol. With regular devices the pad-side tail falls to 0.05 V there
* and the gain of low symbols grows by a third.
* lvt, 0.09 V overdrive at 0.63 mA
xminpad outn pad tail_pad vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* lvt, matches the pad side
xminvtt outp vtt tail_vtt vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* LOADS
* 730 ohm, 0.46 V drop at tt
xrloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=5.15
* 730 ohm
xrloadn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=5.15

* TAILS
* 76 fingers, 0.63 mA at tt, vdsat 0.09 V at ss
xmtailpad tail_pad ibias vss vss sky130_fd_pr__nfet_01v8 w=380 l=0.3 nf=76 ad=55.1 as=56.55 pd=402.04 ps=412.62
* 76 fingers
xmtailvtt tail_vtt ibias vss vss sky130_fd_pr__nfet_01v8 w=380 l=0.3 nf=76 ad=55.1 as=56.55 pd=402.04 ps=412.62

* DEGENERATION
* 850 ohm, dc gain 1.1 to 1.4
xrdeg tail_pad tail_vtt vss sky130_fd_pr__res_high_po w=1.41 l=2.5

* BOOST GATE EDGES
* The switch gates charge through 150 kohm (6 to 8 ns) so that their channel
* charge reaches the sources slowly. With 100 ps gate edges it moved the
* output by 60 mV.
* 150 kohm
xrgate0 boost0 boost0_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
* 150 kohm
xrgate1 boost1 boost1_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=20

* PLATE HOLD LEVEL
* Open plates are held at the midpoint of the two sources, the level that a
* closed switch gives them, so closing a switch moves no charge even with a
* steady differential input.
* 600 kohm, 0.3 % of the degeneration
xrmidpad tail_pad tail_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
* 600 kohm
xrmidvtt tail_vtt tail_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=80

* BOOST STEP 1, CODES 1 TO 3
* 150 fF, 2 dB at 2 GHz
xc1pad tail_pad plate1_pad sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 150 fF
xc1vtt tail_vtt plate1_vtt sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* on for boost0, 130 ohm
xsw1b0 plate1_pad boost0_gate plate1_vtt vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* on for boost1, in parallel
xsw1b1 plate1_pad boost1_gate plate1_vtt vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 600 kohm
xrhold1pad plate1_pad tail_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
* 600 kohm
xrhold1vtt plate1_vtt tail_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=80

* BOOST STEP 2, CODES 2 AND 3
* 170 fF, a further 2 dB
xc2pad tail_pad plate2_pad sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* 170 fF
xc2vtt tail_vtt plate2_vtt sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* on for boost1, 80 ohm
xsw2 plate2_pad boost1_gate plate2_vtt vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 600 kohm
xrhold2pad plate2_pad tail_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
* 600 kohm
xrhold2vtt plate2_vtt tail_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=80

* BOOST STEP 3, CODE 3
* 400 fF, a further 2 dB where the peaking saturates
xc3pad tail_pad plate3_pad sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 400 fF
xc3vtt tail_vtt plate3_vtt sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* series pair on for boost1 and boost0, 40 ohm each
xsw3b1 plate3_pad boost1_gate switch3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* second of the series pair
xsw3b0 switch3 boost0_gate plate3_vtt vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 600 kohm
xrhold3pad plate3_pad tail_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
* 600 kohm
xrhold3vtt plate3_vtt tail_mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
.ends ctle
