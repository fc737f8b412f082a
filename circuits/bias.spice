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

* SUPPLY-TRACKING TAP CURRENT
* Each tap gets one fixed unit (6.7 uA) plus twice the resistor current (vdd - vgs)/R, about 23 uA in all at tt.
* The resistor share makes the tap current rise with vdd.
* 95 kohm of xhigh_po with its heads, 8.4 uA at 1.8 V
xsense vdd sense vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
* diode under the resistor, long for matching
xsensediode sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy into the pmos diode
xsensecopy psense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small gate area so psense follows a 125 MHz ripple
xsensepdiode psense psense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed unit for tap 1
xfixed1 ibias_tap1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed unit for tap 2
xfixed2 ibias_tap2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed unit for tap 3
xfixed3 ibias_tap3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the resistor current for tap 1
xtrack1 ibias_tap1 psense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* twice the resistor current for tap 2
xtrack2 ibias_tap2 psense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* twice the resistor current for tap 3
xtrack3 ibias_tap3 psense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
.ends bias
