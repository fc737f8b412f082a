lira-edge tap sampling delay against code

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
iiref vdd iref 20u
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
* stands in for the ctle bias diode
xctle_diode ibias_ctle ibias_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CTLE-LIKE INPUT
* Symbol k rises at 20 ns + k*4 ns and stays high 1 ns, so the lines are idle when the code moves.
vstim_p stim_p 0 pulse(1.1 1.5 19.95n 100p 100p 0.9n 4n)
vstim_n stim_n 0 pulse(1.5 1.1 19.95n 100p 100p 0.9n 4n)
rsource_p stim_p inp 400
rsource_n stim_n inn 400
cwire_inp inp vss 15f
cwire_inn inn vss 15f

* COMPARATOR AND LAUNCH LOAD
xcomp inp inn launch ibias_comp vdd vss ct_comparator
cwire_launch launch vss 20f
* deserialiser and divider clock inputs
cclock_inputs launch vss 30f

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

* TAP SLICES
* The slice under test comes first. The other two sit at codes 42 and 85.
xtap1 launch inp inn code6 code5 code4 code3 code2 code1 code0 vss vss vss vss vss vss
+ dly_under_test t1 ibias_tap1 vdd vss tap_slice
xtap2 launch inp inn vss vdd vss vdd vss vdd vss vss vss vss vss vss vss
+ dly2 t2 ibias_tap2 vdd vss tap_slice
xtap3 launch inp inn vdd vss vdd vss vdd vss vdd vss vss vss vss vss vss
+ dly3 t3 ibias_tap3 vdd vss tap_slice

* OUTPUT LOADS
cprobe1 dly_under_test vss 3f
cprobe2 dly2 vss 3f
cprobe3 dly3 vss 3f
cdecoder1 t1 vss 5f
cdecoder2 t2 vss 5f
cdecoder3 t3 vss 5f

.control
save v(inp) v(inn) v(dly_under_test)
tran 10p 532n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata delay_wave.txt v(inp) v(inn) v(dly_under_test)
.endc

.end
