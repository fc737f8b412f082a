.subckt bias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3

* REFERENCE
* diode for the 20 uA bench reference, long for matching
xrefdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy into the pmos diode
xrefcopy pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos diode of three units, 6.7 uA each
xrefpdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* FIXED OUTPUTS
* three units, 20 uA
xctle ibias_ctle pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
* three units, 20 uA
xcomp ibias_comp pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* TAP CURRENT
* Each line gets six fixed units (40 uA) less 1.5 times the resistor current (vdd - vgs)/R, about
* 28 uA at tt. The line speeds up with vdd on its own, so its current must fall as vdd rises, and the
* same share raises the current at ss (low vdd, high R) and lowers it at ff.
* 95 kohm of xhigh_po with its heads, 8.4 uA at 1.8 V
xsense vdd sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
* diode under the resistor, long for matching
xsensediode sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed units for the lines
xfixed1 ibias_tap1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xfixed2 ibias_tap2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xfixed3 ibias_tap3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
* resistor share taken back out of each line, 1.5 times the diode width
xsink1 ibias_tap1 sense vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2 ibias_tap2 sense vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3 ibias_tap3 sense vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bias
