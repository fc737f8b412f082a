lira-edge tap slice delay against code, launch from a bench driver

.include $ROOT/circuits/bias.spice

.param a=0.2

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
vhalf half 0 {vdd/2}
iiref vdd iref 20u
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
* stand in for the ctle, comparator and two other line biases
xctle_diode ibias_ctle ibias_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp_diode ibias_comp ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2_diode ibias_tap2 ibias_tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap3_diode ibias_tap3 ibias_tap3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CTLE-LIKE INPUT
* Symbol k rises at 20 ns + k*4 ns and stays high 1 ns, so the line is idle when the code moves.
vcm cm 0 1.3
vspaced_p stim_p cm pulse({-a} {a} 19.95n 100p 100p 0.9n 4n)
vspaced_n stim_n cm pulse({a} {-a} 19.95n 100p 100p 0.9n 4n)
rsource_p stim_p inp 400
rsource_n stim_n inn 400
cwire_inp inp vss 15f
cwire_inn inn vss 15f

* LAUNCH DRIVER
* The comparator's output inverter, fed with out4's ramps at ss (60 ps falling, 120 ps rising), gives
* launch the lane's source impedance and edges. Launch crosses about 0.2 ns after inp - inn, as behind
* the comparator.
vlaunch drive_b 0 pulse({vdd} 0 20.1n 60p 120p 0.9n 4n)
xdrivern launch drive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
xdriverp launch drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=12 ad=6.6 as=6.6 pd=49.27 ps=49.27

* LAUNCH LOAD
cwire_launch launch vss 20f
* deserialiser clock buffer and word load window, divider clock buffer
xdes_clockn des_clock launch vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdes_clockp des_clock launch vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xdes_windown des_window launch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdes_windowp des_window launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdiv_clockn div_clock launch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdiv_clockp div_clock launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* launch inputs of the two other slices, with about go_b's load
xother2n other2 launch vss vss sky130_fd_pr__nfet_01v8 w=12.42 l=0.15 ad=3.6018 as=3.6018 pd=25.42 ps=25.42
xother2p other2 launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgo_b2 other2 vss 100f
xother3n other3 launch vss vss sky130_fd_pr__nfet_01v8 w=12.42 l=0.15 ad=3.6018 as=3.6018 pd=25.42 ps=25.42
xother3p other3 launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgo_b3 other3 vss 100f

* CODE UNDER TEST
* Bit b toggles every 2^b symbols, 0.6 ns before a rising crossing.
vcode0 code_drive0 0 pulse(0 {vdd} 23.35n 100p 100p 3.9n 8n)
vcode1 code_drive1 0 pulse(0 {vdd} 27.35n 100p 100p 7.9n 16n)
vcode2 code_drive2 0 pulse(0 {vdd} 35.35n 100p 100p 15.9n 32n)
vcode3 code_drive3 0 pulse(0 {vdd} 51.35n 100p 100p 31.9n 64n)
vcode4 code_drive4 0 pulse(0 {vdd} 83.35n 100p 100p 63.9n 128n)
vcode5 code_drive5 0 pulse(0 {vdd} 147.35n 100p 100p 127.9n 256n)
vcode6 code_drive6 0 pulse(0 {vdd} 275.35n 100p 100p 255.9n 512n)
rcode0 code_drive0 code0 1k
rcode1 code_drive1 code1 1k
rcode2 code_drive2 code2 1k
rcode3 code_drive3 code3 1k
rcode4 code_drive4 code4 1k
rcode5 code_drive5 code5 1k
rcode6 code_drive6 code6 1k

* TAP SLICE
xslice launch inp inn code6 code5 code4 code3 code2 code1 code0 vss vss vss vss vss vss
+ dly t ibias_tap1 vdd vss tap_slice

* OUTPUT LOADS
* dly carries only the latch, as in the receiver. t is not timed, so 5 fF stands in for the decoder
* as in the 2 ns deck. The decoder's 78 transistors moved no dly crossing by more than 0.001 ps.
cdecoder t vss 5f

* POWER-UP STATE
* The operating point can leave the launch catcher in any of its states, and a slice that starts
* mid-run fires once at power-up and leaves its open load plates charged otherwise. The slice
* starts idle, armed and with both nodes reset, as it is between symbols.
.ic v(xslice.armed)={vdd} v(xslice.armed_b)=0 v(xslice.go)=0 v(xslice.go_b)={vdd} v(xslice.node1)=0 v(xslice.node2)={vdd}

* KLU gives the same crossings as the default solver (0.001 ps at tt) in 40 % less CPU time.
.options klu

* The post tool times each code from the rising crossing of its first column pair, here launch
* against half the supply, to the rising crossing of dly.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(launch) v(half) v(dly)
tran 20p 532n
wrdata slice_delay_wave.txt v(launch) v(half) v(launch) v(dly)
.endc

.end
