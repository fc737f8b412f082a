.subckt ct_comparator inp inn launch ibias vdd vss

* BIAS
* long diode so every mirror below matches it (20 uA)
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 reference for the pmos bias of the output converter
xmpref pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos diode at 20 uA
xmpdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST GAIN STAGE
* 25x reference, 500 uA tail
xmtail1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.98 as=7.98 pd=58.2 ps=58.2
* gain of 2.6 into 1.19 kohm, about 10 fF on each ctle output
xmin1p s1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
* matched to min1p
xmin1n s1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
* 1.19 kohm with heads, 0.3 V drop keeps the second pair saturated
xrl1p vdd s1n vss sky130_fd_pr__res_high_po w=0.69 l=1.4
* matched to rl1p
xrl1n vdd s1p vss sky130_fd_pr__res_high_po w=0.69 l=1.4

* HYSTERESIS
* Only the high state steers current into the first stage (into s1n), so the rising trip point stays at zero
* and the falling one sits a full window below it. The rising crossing is the timing reference, and a trip at
* zero keeps the input's slope out of the latency. In the low state the current is dumped into vdd, so the
* tail never collapses. A kicked input must still cross the whole window before launch can turn back.
* 90 uA, an 18 mV window at tt, 16 mV at ss and 9 mV at ff
xmhys hys ibias vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* small switch, little load on s1n; out3 is the first node at full swing
xmswp s1n out3 hys vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dump switch, matched to mswp
xmswn vdd out4 hys vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND GAIN STAGE
* 20x reference, 400 uA tail
xmtail2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=6.52 as=6.52 pd=47.6 ps=47.6
* gain of 2.9 into 1.75 kohm
xmin2p s2n s1p tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
* matched to min2p
xmin2n s2p s1n tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
* 1.75 kohm with heads, 0.7 V full swing for the followers
xrl2p vdd s2p vss sky130_fd_pr__res_high_po w=0.69 l=2.6
* matched to rl2p
xrl2n vdd s2n vss sky130_fd_pr__res_high_po w=0.69 l=2.6

* LEVEL SHIFT
* The followers drop the second-stage outputs by about one threshold so that a pmos pair can take them.
* wide follower, low gate overdrive so the shift stays near one threshold
xmsfp vdd s2p lsp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
* matched to msfp
xmsfn vdd s2n lsn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 200 uA, 3 ps faster than 150 uA at ss and a lower level that gives the converter tail more room
xmsbp lsp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5
* matched to msbp
xmsbn lsn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.63 as=3.63 pd=26.5 ps=26.5

* OUTPUT CONVERTER
* The tail runs in triode (0.1 V across it at ss), so its width and not the mirror ratio sets the stage current.
* A follower level lowered by 0.2 V through a bypassed resistor saturated a 30x tail (600 uA), but that was
* 47 ps slower at ss for 0.4 mA less in total, so the latency follows the converter's current, not its region.
* 90x reference if saturated; twice the first cut's width gave 22 ps at ss and three times 5 ps more
xmptail3 tail3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=60 ad=54.9 as=54.9 pd=396 ps=396
* pmos pair, the only input type that fits the shifted levels, wide for a low source level
xmin3a d3a lsp tail3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9
* matched to min3a, drives out3 high directly for the rising launch edge
xmin3b out3 lsn tail3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9
* small diode for a fast mirror pole
xmld3 d3a d3a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The 1.29:1 mirror places the rising trip point at zero, about 5 mV for each 0.1 of ratio. It pulls out3 low
* for the falling launch edge.
xmmr3 out3 d3a vss vss sky130_fd_pr__nfet_01v8 w=5.15 l=0.15 ad=1.49 as=1.49 pd=10.88 ps=10.88

* OUTPUT BUFFER
* Tapered for launch's load in the receiver, about 180 fF of slice gates and wire. launch's rising
* edge starts every sampling delay and the launch catchers switch on its ramp, so its rise time is
* part of code 0's delay.
* low threshold, out4 falls in 37 ps at ss into the output stage's 58 um of gate
xminv1n out4 out3 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.18 as=2.18 pd=15.87 ps=15.87
* out4 rises in 73 ps at ss, which times the falling launch edge only
xminv1p out4 out3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
* low threshold, launch falls in 36 ps (20 to 80 %) at ss
xminv2n launch out4 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
* launch rises in 36 ps (20 to 80 %) at ss
xminv2p launch out4 vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=12 ad=6.6 as=6.6 pd=49.27 ps=49.27

* WIRES
* estimated wire
cwire_s2p s2p vss 3f
* estimated wire
cwire_s2n s2n vss 3f
* estimated wire
cwire_lsp lsp vss 2f
* estimated wire
cwire_lsn lsn vss 2f
* estimated wire
cwire_out4 out4 vss 3f

.ends ct_comparator
