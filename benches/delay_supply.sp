lira-edge sampling delay against supply at the 1.25 ns code

.param code=0 dv=0 rip=0 a=0.2

* SUPPLY AND REFERENCE
* 40 mVpp ripple at 125 MHz on vdd; vtt is a separate supply and carries none
vsupply vdd 0 dc {vdd+dv} sin({vdd+dv} {rip} 125meg 0 0 0)
vground vss 0 0
iiref vdd iref 20u
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
* stand in for the ctle bias and the two other line biases
xctle_diode ibias_ctle ibias_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2_diode ibias_tap2 ibias_tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap3_diode ibias_tap3 ibias_tap3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CTLE-LIKE INPUT
* One symbol every 10 ns, 1.25 ripple periods, so four symbols after the first see the ripple at
* four phases 90 degrees apart.
vcm cm 0 1.3
vstim_p stim_p cm pulse({-a} {a} 2.95n 100p 100p 0.9n 10n)
vstim_n stim_n cm pulse({a} {-a} 2.95n 100p 100p 0.9n 10n)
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
* static bits of the parameter code, driven from the rippled supply like the logic outputs
bcode0 code0 vss v=v(vdd)*{(floor(code/1) - 2*floor(code/2))}
bcode1 code1 vss v=v(vdd)*{(floor(code/2) - 2*floor(code/4))}
bcode2 code2 vss v=v(vdd)*{(floor(code/4) - 2*floor(code/8))}
bcode3 code3 vss v=v(vdd)*{(floor(code/8) - 2*floor(code/16))}
bcode4 code4 vss v=v(vdd)*{(floor(code/16) - 2*floor(code/32))}
bcode5 code5 vss v=v(vdd)*{(floor(code/32) - 2*floor(code/64))}
bcode6 code6 vss v=v(vdd)*{floor(code/64)}

* TAP SLICE
xtap1 launch inp inn code6 code5 code4 code3 code2 code1 code0 vss vss vss vss vss vss
+ dly_under_test t1 ibias_tap1 vdd vss tap_slice

* OUTPUT LOADS
* dly carries only the latch, as in the receiver. A 3 fF probe here made the line 11 to 18 ps
* slower than in the lane at tt.
cdecoder1 t1 vss 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(inp) v(inn) v(launch) v(dly_under_test) v(vdd)

* CODE NEAREST 1.25 NS
* Binary search on the first symbol at nominal supply for the highest code at or below 1.25 ns,
* then the nearer of it and the next code. State is kept in shell variables, because each run
* opens a plot of its own.
set best = 0
let trial = $best + 64
set trial = "$&trial"
alterparam code = $trial
reset
tran 10p 6n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran search6 trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
if search6 <= 1.25e-9
  set best = "$trial"
end
let trial = $best + 32
set trial = "$&trial"
alterparam code = $trial
reset
tran 10p 6n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran search5 trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
if search5 <= 1.25e-9
  set best = "$trial"
end
let trial = $best + 16
set trial = "$&trial"
alterparam code = $trial
reset
tran 10p 6n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran search4 trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
if search4 <= 1.25e-9
  set best = "$trial"
end
let trial = $best + 8
set trial = "$&trial"
alterparam code = $trial
reset
tran 10p 6n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran search3 trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
if search3 <= 1.25e-9
  set best = "$trial"
end
let trial = $best + 4
set trial = "$&trial"
alterparam code = $trial
reset
tran 10p 6n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran search2 trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
if search2 <= 1.25e-9
  set best = "$trial"
end
let trial = $best + 2
set trial = "$&trial"
alterparam code = $trial
reset
tran 10p 6n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran search1 trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
if search1 <= 1.25e-9
  set best = "$trial"
end
let trial = $best + 1
set trial = "$&trial"
alterparam code = $trial
reset
tran 10p 6n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran search0 trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
if search0 <= 1.25e-9
  set best = "$trial"
end
alterparam code = $best
reset
tran 10p 6n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran below trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
set below = "$&below"
if $best < 127
  let trial = $best + 1
  set trial = "$&trial"
  alterparam code = $trial
  reset
  tran 10p 6n
  let vin = v(inp) - v(inn)
  let half = v(vdd)[0] / 2
  meas tran above trig vin val=0 rise=1 targ v(dly_under_test) val=$&half rise=1
  if above - 1.25e-9 < 1.25e-9 - $below
    set best = "$trial"
  end
end
let code_used = $best
print code_used

* SUPPLY RUNS AT THAT CODE
alterparam code = $best
reset
tran 10p 56n
wrdata supply_nominal.txt v(inp) v(inn) v(launch) v(dly_under_test)
alterparam dv = -0.02
reset
tran 10p 26n
wrdata supply_low.txt v(inp) v(inn) v(launch) v(dly_under_test)
alterparam dv = 0.02
reset
tran 10p 26n
wrdata supply_high.txt v(inp) v(inn) v(launch) v(dly_under_test)
alterparam dv = 0
alterparam rip = 0.02
reset
tran 10p 56n
wrdata supply_ripple.txt v(inp) v(inn) v(launch) v(dly_under_test)
.endc

.end
