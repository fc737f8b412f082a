lira-edge tap sampling delay against code, spaced edges

.param a=0.2
* KLU gives the same crossings as the default sparse solver in less CPU time.
.options klu
* upper is set by delay.py: 0 for the lower half of the codes, 1 for the upper half
.param start={20e-9-16e-9*upper}
.csparam stop={start+(64+8*upper)*4e-9}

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
* Symbol k rises at start + k*4 ns and stays high 1 ns, so the line is idle when the code moves.
vcm cm 0 1.3
vspaced_p stim_p cm pulse({-a} {a} {start-0.05e-9} 100p 100p 0.9n 4n)
vspaced_n stim_n cm pulse({a} {-a} {start-0.05e-9} 100p 100p 0.9n 4n)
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
* The sweep runs as two decks at once. The lower half (upper=0) plays codes 0 to 63 from 20 ns, as
* the single sweep did, because a slow node of the line moves code 0 by 6 ps at tt if the first
* symbol comes at 4 ns. The upper half (upper=1) plays codes 56 to 127 from 4 ns, and delay_table
* drops the first eight (--lead 8). They give code 64 the history it had in one long sweep, since
* at ss the line still recalls a slow code 4 ns later.
* Bit b toggles every 2^b symbols, 0.6 ns before a rising crossing.
vcode0 code_drive0 0 pulse(0 {vdd} {start+3.35e-9} 100p 100p 3.9n 8n)
vcode1 code_drive1 0 pulse(0 {vdd} {start+7.35e-9} 100p 100p 7.9n 16n)
vcode2 code_drive2 0 pulse(0 {vdd} {start+15.35e-9} 100p 100p 15.9n 32n)
vcode3 code_drive3 0 pulse({upper*vdd} {(1-upper)*vdd} {start+31.35e-9} 100p 100p 31.9n 64n)
vcode4 code_drive4 0 pulse({upper*vdd} {(1-upper)*vdd} {start+(8*upper+16*(1-upper))*4e-9-0.65e-9} 100p 100p 63.9n 128n)
vcode5 code_drive5 0 pulse({upper*vdd} {(1-upper)*vdd} {start+(8*upper+32*(1-upper))*4e-9-0.65e-9} 100p 100p 127.9n 256n)
vcode6 code_drive6 0 pulse(0 {upper*vdd} {start+31.35e-9} 100p 100p 1 2)
rcode0 code_drive0 code0 1k
rcode1 code_drive1 code1 1k
rcode2 code_drive2 code2 1k
rcode3 code_drive3 code3 1k
rcode4 code_drive4 code4 1k
rcode5 code_drive5 code5 1k
rcode6 code_drive6 code6 1k

* TAP SLICE
xtap1 launch inp inn code6 code5 code4 code3 code2 code1 code0 vss vss vss vss vss vss
+ dly_under_test t1 ibias_tap1 vdd vss tap_slice

* OUTPUT LOADS
* dly carries only the latch, as in the receiver. A 3 fF probe here made the line 11 to 18 ps
* slower than in the lane at tt.
cdecoder1 t1 vss 5f

* POWER-UP STATE
* The operating point can leave the launch catcher in any of its states, and a slice that starts
* mid-run fires once at power-up and leaves its open load plates charged otherwise. The slice
* starts idle, armed and with both nodes reset, as it is between symbols.
.ic v(xtap1.armed)={vdd} v(xtap1.armed_b)=0 v(xtap1.go)=0 v(xtap1.go_b)={vdd} v(xtap1.node1)=0 v(xtap1.node2)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(inp) v(inn) v(launch) v(dly_under_test)
tran 20p $&stop
wrdata delay_wave.txt v(inp) v(inn) v(launch) v(dly_under_test)
.endc

.end
