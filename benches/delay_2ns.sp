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
* The training symbols 0 1 2 3 3 repeated every 10 ns from 6 ns, with no ripple. The circuit holds
* its operating point until then, and a start at 20 ns gave the same table within 1 fs at tt.
vcm cm 0 1.3
vpwm_p stim_p cm pwl(0n {-a} 5.95n {-a} 6n {-a} 6.05n {a} 6.575n {a}
+ 6.675n {-a} 7.95n {-a} 8.05n {a} 8.825n {a} 8.925n {-a}
+ 9.95n {-a} 10.05n {a} 11.075n {a} 11.175n {-a} 11.95n {-a}
+ 12.05n {a} 13.325n {a} 13.425n {-a} 13.95n {-a} 14.05n {a}
+ 15.325n {a} 15.425n {-a} 16n {-a}) r=6n
vpwm_n stim_n cm pwl(0n {a} 5.95n {a} 6n {a} 6.05n {-a} 6.575n {-a}
+ 6.675n {a} 7.95n {a} 8.05n {-a} 8.825n {-a} 8.925n {a}
+ 9.95n {a} 10.05n {-a} 11.075n {-a} 11.175n {a} 11.95n {a}
+ 12.05n {-a} 13.325n {-a} 13.425n {a} 13.95n {a} 14.05n {-a}
+ 15.325n {-a} 15.425n {a} 16n {a}) r=6n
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
* Codes 0, 8, ..., 56, then every fourth code to 80, then 88, ..., 112, eight symbols each, moved
* 0.3 ns before a rising crossing. Latch 3 trains between 56 and 80 at ss, so those codes are run
* closer together. The run reaches a 1.5 ns sampling delay by code 112 at every corner (96 at ss,
* 104 at tt, 112 at ff), and delay_spread stops there. It prints the last code and its sampling
* delay, so a table cut short by the end of the record is seen.
vcode0 code_drive0 0 0
vcode1 code_drive1 0 0
vcode2 code_drive2 0 pwl(0n 0 133.65n 0 133.75n {vdd} 149.65n {vdd} 149.75n 0
+ 165.65n 0 165.75n {vdd} 181.65n {vdd} 181.75n 0 197.65n 0 197.75n {vdd} 213.65n {vdd} 213.75n 0)
vcode3 code_drive3 0 pwl(0n 0 21.65n 0 21.75n {vdd} 37.65n {vdd} 37.75n 0 53.65n 0 53.75n {vdd}
+ 69.65n {vdd} 69.75n 0 85.65n 0 85.75n {vdd} 101.65n {vdd} 101.75n 0 117.65n 0 117.75n {vdd}
+ 149.65n {vdd} 149.75n 0 181.65n 0 181.75n {vdd} 213.65n {vdd} 213.75n 0 229.65n 0 229.75n {vdd}
+ 245.65n {vdd} 245.75n 0 261.65n 0 261.75n {vdd} 277.65n {vdd} 277.75n 0)
vcode4 code_drive4 0 pwl(0n 0 37.65n 0 37.75n {vdd} 69.65n {vdd} 69.75n 0 101.65n 0 101.75n {vdd}
+ 149.65n {vdd} 149.75n 0 213.65n 0 213.75n {vdd} 245.65n {vdd} 245.75n 0 277.65n 0 277.75n {vdd})
vcode5 code_drive5 0 pwl(0n 0 69.65n 0 69.75n {vdd} 149.65n {vdd} 149.75n 0 245.65n 0 245.75n {vdd})
vcode6 code_drive6 0 pwl(0n 0 149.65n 0 149.75n {vdd})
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
tran 20p 295n
meas tran tap_supply_current avg i(vtap) from=6n to=294n
wrdata delay_period_wave.txt v(inp) v(inn) v(launch) v(dly_under_test) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc

.end
