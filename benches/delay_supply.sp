lira-edge sampling delay against supply at the 1.25 ns code

.param a=0.2 step=0.02 rip=0.02
.param code_first=48 code_second=112
.csparam first_code={code_first} second_code={code_second}
* KLU gives the same crossings as the default sparse solver in less CPU time.
.options klu

* SUPPLY AND REFERENCE
* With supply_on at 1, vdd steps from nominal to -20 mV at 13 ns and to +20 mV at 23 ns, returns at
* 33 ns, and carries a 40 mVpp 125 MHz ripple from its zero at 33 ns. 3 ns after a step the delay
* is still up to 1.4 ps from its final value at tt, so each level and the ripple are judged from the
* second symbol on, 8 ns after the change, where it has settled to 0.05 ps. The code search runs
* with supply_on at 0. vtt is a separate supply and carries none of it.
vnominal supply_nominal 0 {vdd}
vsupply_on supply_on 0 0
vlevel level 0 pwl(0 0 13n 0 13.1n -1 23n -1 23.1n 1 33n 1 33.1n 0)
vripple ripple 0 sin(0 1 125meg 33n 0 0)
bsupply vdd supply_nominal v = v(supply_on) * ({step}*v(level) + {rip}*v(ripple))
vground vss 0 0
vvtt vtt 0 {vtt}
iiref vdd iref 20u
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
* stand in for the two other line biases
xtap2_diode ibias_tap2 ibias_tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap3_diode ibias_tap3 ibias_tap3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON MODE
* The CTLE with its pad at vtt sets the latch inputs' common mode, so it carries the supply
* through its loads as in the lane. Boost 2, as the lane runs.
rboost1 boost1 vdd 1k
rboost0 boost0 vss 1k
xctle vtt vtt outp outn boost1 boost0 ibias_ctle vdd vss ctle
* comparator, three slices and their wires on each output
cload_outp outp vss 40f
cload_outn outn vss 40f

* INPUT
* One symbol every 5 ns, 5/8 of a ripple period, so eight successive symbols see the ripple at
* eight phases 45 degrees apart. Each symbol disturbs the line's bias, which recovers with a time
* constant of about 1 ns: at tt a symbol 5 ns after another reads 6.7 ps late, 3 ns after 50 ps
* late. Every judged symbol follows another by 5 ns; 9 ns moved the figures by 0.01 ps/mV at most.
vdrive drive 0 pulse({-2*a} {2*a} 0.95n 100p 100p 0.9n 5n)
bsource_p source_p vss v = 0.5*(v(outp)+v(outn)) + 0.5*v(drive)
bsource_n source_n vss v = 0.5*(v(outp)+v(outn)) - 0.5*v(drive)
rsource_p source_p inp 400
rsource_n source_n inn 400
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
* code_first holds for the first two symbols and code_second from 8.5 ns on. Both are sources rather
* than parameters, so the control block sets the code by alter and the netlist is parsed once
* (alterparam re-parses it, about 6 s a run). The bits swing with vdd, as the logic outputs do.
* Each bit is floored from the code plus a half, because a solved source voltage can sit a hair
* below its integer. Without the half the search at ff played codes 47 and 111 for 48 and 112.
vcode_first code_first 0 {code_first}
vcode_second code_second 0 {code_second}
vsecond second 0 pwl(0 0 8.5n 0 8.6n 1)
bcode0 code0 vss v=v(vdd)*((floor((v(code_first)+0.5)/1) - 2*floor((v(code_first)+0.5)/2))*(1-v(second))
+ + (floor((v(code_second)+0.5)/1) - 2*floor((v(code_second)+0.5)/2))*v(second))
bcode1 code1 vss v=v(vdd)*((floor((v(code_first)+0.5)/2) - 2*floor((v(code_first)+0.5)/4))*(1-v(second))
+ + (floor((v(code_second)+0.5)/2) - 2*floor((v(code_second)+0.5)/4))*v(second))
bcode2 code2 vss v=v(vdd)*((floor((v(code_first)+0.5)/4) - 2*floor((v(code_first)+0.5)/8))*(1-v(second))
+ + (floor((v(code_second)+0.5)/4) - 2*floor((v(code_second)+0.5)/8))*v(second))
bcode3 code3 vss v=v(vdd)*((floor((v(code_first)+0.5)/8) - 2*floor((v(code_first)+0.5)/16))*(1-v(second))
+ + (floor((v(code_second)+0.5)/8) - 2*floor((v(code_second)+0.5)/16))*v(second))
bcode4 code4 vss v=v(vdd)*((floor((v(code_first)+0.5)/16) - 2*floor((v(code_first)+0.5)/32))*(1-v(second))
+ + (floor((v(code_second)+0.5)/16) - 2*floor((v(code_second)+0.5)/32))*v(second))
bcode5 code5 vss v=v(vdd)*((floor((v(code_first)+0.5)/32) - 2*floor((v(code_first)+0.5)/64))*(1-v(second))
+ + (floor((v(code_second)+0.5)/32) - 2*floor((v(code_second)+0.5)/64))*v(second))
bcode6 code6 vss v=v(vdd)*(floor((v(code_first)+0.5)/64)*(1-v(second)) + floor((v(code_second)+0.5)/64)*v(second))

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
save v(inp) v(inn) v(launch) v(dly_under_test) v(vdd)

* CODE NEAREST 1.25 NS
* At nominal supply, the second symbol at code_first and the third at code_second, which bracket
* 1.25 ns at every corner, and the code interpolated between them. The first symbol only wakes the
* line from its operating point, and each measure starts 0.5 ns before its own symbol, so nothing
* from power-up is taken for a symbol's edge. Results go into shell variables, because every run
* opens a plot of its own.
tran 10p 12.9n
let vin = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran delay_first trig vin val=0 rise=1 td=5.5n targ v(dly_under_test) val=$&half rise=1 td=5.5n
meas tran delay_second trig vin val=0 rise=1 td=10.5n targ v(dly_under_test) val=$&half rise=1 td=10.5n
let step_found = (delay_second - delay_first) / (second_code - first_code)
let code_found = floor(first_code + (1.25e-9 - delay_first) / step_found + 0.5)
set code_step = "$&step_found"
set code_used = "$&code_found"

* SUPPLY RUN AT THAT CODE
* The first symbol after the operating point reads 0.21 ns early at ff (and read 0.65 ns late at
* tt from a 1.78 V operating point), and it disturbs the bias for the next one. Two symbols wake
* the line, and the third, at nominal supply, is the check: a code more than one step from 1.25 ns
* is moved by the measured step and the run repeated once. A second miss writes no record, so the
* post fails.
alter vsupply_on = 1
set runs = 0
set checked = 0
while $checked = 0
  if $code_used < 0
    set code_used = 0
  end
  if $code_used > 127
    set code_used = 127
  end
  alter vcode_first = $code_used
  alter vcode_second = $code_used
  tran 10p 77.6n
  let vin = v(inp) - v(inn)
  let half = v(vdd)[0] / 2
  meas tran code_delay trig vin val=0 rise=1 td=10.5n targ v(dly_under_test) val=$&half rise=1 td=10.5n
  let runs = $runs + 1
  set runs = "$&runs"
  let code_error = code_delay - 1.25e-9
  if abs(code_error) <= abs($code_step)
    set checked = 1
    wrdata supply_wave.txt v(inp) v(inn) v(launch) v(dly_under_test) v(vdd)
  else
    if $runs > 1
      set checked = 1
      echo "code $code_used misses 1.25 ns by more than a step; no record written"
    else
      let code_found = $code_used + floor(-code_error / $code_step + 0.5)
      set code_used = "$&code_found"
    end
  end
end
echo "code_used = $code_used"
.endc

.end
