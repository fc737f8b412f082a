lira-edge tap line delay at the 2 ns period, training symbols

.param a=0.2

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
iiref vdd iref 20u
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
* stand in for the ctle bias and the two other line biases
xctle_diode ibias_ctle ibias_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2_diode ibias_tap2 ibias_tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap3_diode ibias_tap3 ibias_tap3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CTLE-LIKE INPUT
* The training symbols 0 1 2 3 3 repeated every 10 ns from 20 ns, with no ripple.
vcm cm 0 1.3
vpwm_p stim_p cm pwl(0n {-a} 19.95n {-a} 20n {-a} 20.05n {a} 20.575n {a}
+ 20.675n {-a} 21.95n {-a} 22.05n {a} 22.825n {a} 22.925n {-a}
+ 23.95n {-a} 24.05n {a} 25.075n {a} 25.175n {-a} 25.95n {-a}
+ 26.05n {a} 27.325n {a} 27.425n {-a} 27.95n {-a} 28.05n {a}
+ 29.325n {a} 29.425n {-a} 30n {-a}) r=20n
vpwm_n stim_n cm pwl(0n {a} 19.95n {a} 20n {a} 20.05n {-a} 20.575n {-a}
+ 20.675n {a} 21.95n {a} 22.05n {-a} 22.825n {-a} 22.925n {a}
+ 23.95n {a} 24.05n {-a} 25.075n {-a} 25.175n {a} 25.95n {a}
+ 26.05n {-a} 27.325n {-a} 27.425n {a} 27.95n {a} 28.05n {-a}
+ 29.325n {-a} 29.425n {a} 30n {a}) r=20n
rsource_p stim_p inp 400
rsource_n stim_n inn 400
cwire_inp inp vss 15f
cwire_inn inn vss 15f

* COMPARATOR AND LAUNCH LOAD
xcomp inp inn launch ibias_comp vdd vss ct_comparator
cwire_launch launch vss 20f
* deserialiser clock buffer and word load window, divider clock buffer
xdes_clockn des_clock launch vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdes_clockp des_clock launch vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xdes_windown des_window launch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdes_windowp des_window launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdiv_clockn div_clock launch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdiv_clockp div_clock launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* launch inputs of the two other slices, same gate widths as the launch catcher
* The 100 fF is about go_b's load, so the output falls as slowly as go_b and draws as little Miller
* charge from the launch edge. Unloaded, these inverters made the line read 1.5 ps long at tt.
xother2n other2 launch vss vss sky130_fd_pr__nfet_01v8 w=12.42 l=0.15 ad=3.6018 as=3.6018 pd=25.42 ps=25.42
xother2p other2 launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgo_b2 other2 vss 100f
xother3n other3 launch vss vss sky130_fd_pr__nfet_01v8 w=12.42 l=0.15 ad=3.6018 as=3.6018 pd=25.42 ps=25.42
xother3p other3 launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgo_b3 other3 vss 100f

* CODE UNDER TEST
* Codes 0, 8, ..., 120, eight symbols each, moved 0.3 ns before a rising crossing. The table stops
* at 112 at ff and earlier elsewhere, so 120 is the last code run.
vcode0 code_drive0 0 0
vcode1 code_drive1 0 0
vcode2 code_drive2 0 0
vcode3 code_drive3 0 pwl(0n 0 35.65n 0 35.75n {vdd} 51.65n {vdd} 51.75n 0 67.65n 0
+ 67.75n {vdd} 83.65n {vdd} 83.75n 0 99.65n 0 99.75n {vdd} 115.65n {vdd}
+ 115.75n 0 131.65n 0 131.75n {vdd} 147.65n {vdd} 147.75n 0 163.65n 0
+ 163.75n {vdd} 179.65n {vdd} 179.75n 0 195.65n 0 195.75n {vdd}
+ 211.65n {vdd} 211.75n 0 227.65n 0 227.75n {vdd} 243.65n {vdd} 243.75n 0
+ 259.65n 0 259.75n {vdd})
vcode4 code_drive4 0 pwl(0n 0 51.65n 0 51.75n {vdd} 83.65n {vdd} 83.75n 0 115.65n 0
+ 115.75n {vdd} 147.65n {vdd} 147.75n 0 179.65n 0 179.75n {vdd}
+ 211.65n {vdd} 211.75n 0 243.65n 0 243.75n {vdd})
vcode5 code_drive5 0 pwl(0n 0 83.65n 0 83.75n {vdd} 147.65n {vdd} 147.75n 0 211.65n 0
+ 211.75n {vdd})
vcode6 code_drive6 0 pwl(0n 0 147.65n 0 147.75n {vdd})
rcode0 code_drive0 code0 1k
rcode1 code_drive1 code1 1k
rcode2 code_drive2 code2 1k
rcode3 code_drive3 code3 1k
rcode4 code_drive4 code4 1k
rcode5 code_drive5 code5 1k
rcode6 code_drive6 code6 1k

* TAP SLICE
* the slice's own supply current is measured through vtap
vtap vdd vdd_tap 0
xtap1 launch inp inn code6 code5 code4 code3 code2 code1 code0 vss vss vss vss vss vss
+ dly_under_test t1 ibias_tap1 vdd_tap vss tap_slice

* OUTPUT LOADS
* dly carries only the latch, as in the receiver. A 3 fF probe here made the line 11 to 18 ps
* slower than in the lane at tt.
cdecoder1 t1 vss 5f

* POWER-UP STATE
* The operating point can leave the launch catcher in any of its states, and a slice that starts
* mid-run fires once at power-up and leaves its open load plates charged otherwise. The slice
* starts idle, armed and with both nodes reset, as it is between symbols.
.ic v(xtap1.armed)={vdd} v(xtap1.armed_b)=0 v(xtap1.go)=0 v(xtap1.go_b)={vdd} v(xtap1.node1)=0 v(xtap1.node2)={vdd}

* KLU takes the same time points as the default solver here, in about half the time, and moves the
* line's table by 0.002 ps at most at tt.
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vtap) v(inp) v(inn) v(launch) v(dly_under_test) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 20p 277n
meas tran tap_supply_current avg i(vtap) from=20n to=276n
wrdata delay_period_wave.txt v(inp) v(inn) v(launch) v(dly_under_test) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc

.end
