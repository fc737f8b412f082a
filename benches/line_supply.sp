lira-edge line delay against a static supply step at the code nearest 1.25 ns

.param a=0.2
.csparam search_start={first_code}

* SUPPLY AND REFERENCE
* vstep moves vdd for the static pair
vsupply vdd_nominal 0 {vdd}
vstep vdd vdd_nominal 0
vground vss 0 0
iiref vdd iref 20u
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
* stand in for the ctle bias and the two other line biases
xctle_diode ibias_ctle ibias_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2_diode ibias_tap2 ibias_tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap3_diode ibias_tap3 ibias_tap3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CTLE-LIKE INPUT
* Two symbols 10 ns apart. The first follows the operating point, so the search and the pair time
* the second. A third symbol 3 ns after the second gives the launch that closes its window, and the
* pair ends just after it. The second symbol's line edge comes before the third starts, so the pair
* takes the same time points as with a third symbol 10 ns later, for 7 ns less a run. The supply term
* moved by 0.001 % at tt, because the launch level is read from a shorter record.
vcm cm 0 1.3
vstim_p stim_p cm pwl(0 {-a} 2.95n {-a} 3.05n {a} 3.95n {a} 4.05n {-a} 12.95n {-a} 13.05n {a} 13.95n {a}
+ 14.05n {-a} 15.95n {-a} 16.05n {a} 16.95n {a} 17.05n {-a})
vstim_n stim_n cm pwl(0 {a} 2.95n {a} 3.05n {-a} 3.95n {-a} 4.05n {a} 12.95n {a} 13.05n {-a} 13.95n {-a}
+ 14.05n {a} 15.95n {a} 16.05n {-a} 16.95n {-a} 17.05n {a})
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
* Static bits, set from the control section and driven from vdd like the logic outputs. Sources
* that are altered spare the netlist's expansion, which a reset repeats.
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
bcode0 code0 vss v=v(vdd)*v(bit0)
bcode1 code1 vss v=v(vdd)*v(bit1)
bcode2 code2 vss v=v(vdd)*v(bit2)
bcode3 code3 vss v=v(vdd)*v(bit3)
bcode4 code4 vss v=v(vdd)*v(bit4)
bcode5 code5 vss v=v(vdd)*v(bit5)
bcode6 code6 vss v=v(vdd)*v(bit6)

* TAP SLICE
xtap1 launch inp inn code6 code5 code4 code3 code2 code1 code0 vss vss vss vss vss vss
+ dly_under_test t1 ibias_tap1 vdd vss tap_slice

* OPERATING POINT
* Left alone, the operating point stops the line half way through its reset, with dly near 0.8 V,
* and at tt the line then missed the first symbol. dly is set low for it, as between symbols.
.nodeset v(dly_under_test)=0

* OUTPUT LOADS
* dly carries only the latch, as in the receiver. A 3 fF probe here made the line 11 to 18 ps
* slower than in the lane at tt.
cdecoder1 t1 vss 5f

* POWER-UP STATE
* The operating point can leave the launch catcher in any of its states, and a slice that starts
* mid-run fires once at power-up and leaves its open load plates charged otherwise. The slice
* starts idle, armed and with both nodes reset, as it is between symbols.
.ic v(xtap1.armed)={vdd} v(xtap1.armed_b)=0 v(xtap1.go)=0 v(xtap1.go_b)={vdd} v(xtap1.node1)=0 v(xtap1.node2)={vdd}

* The default solver stays: under KLU the first time point of a search run failed with a time step
* too small at ss, on the bit sources' branches.

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(inp) v(inn) v(launch) v(dly_under_test) v(vdd)

* CODE NEAREST 1.25 NS
* A secant search at nominal supply brackets 1.25 ns between two neighbouring codes, and the
* nearer of them is used; a tie goes to the lower code. Each trial aims one code past the predicted
* crossing, so the next run lands on the far side of 1.25 ns and a good guess brackets it in two
* runs. The search starts at first_code, which the script sets from the corner, with 10 ps a code.
* The first symbol still carries the operating point (it reads 1.25 ns near code 16 at tt, against
* code 86 on the second). State is kept in shell variables, because each run opens a plot of its own.
set lo = -1
set hi = 128
set lo_delay = 0
set hi_delay = 0
set trial = $&search_start
set previous = -1
set previous_delay = 0
set runs = 0
repeat 12
  foreach bit 0 1 2 3 4 5 6
    let level = floor($trial / 2^$bit) - 2 * floor($trial / 2^($bit + 1))
    alter vbit$bit dc = $&level
  end
  tran 10p 16n
  let vin = v(inp) - v(inn)
  let half = v(vdd)[0] / 2
  meas tran delay trig vin val=0 td=10n rise=1 targ v(dly_under_test) val=$&half td=10n rise=1
  set delay = "$&delay"
  let runs = $runs + 1
  set runs = "$&runs"
  if $delay <= 1.25e-9
    set lo = "$trial"
    set lo_delay = "$delay"
  else
    set hi = "$trial"
    set hi_delay = "$delay"
  end
  if $hi - $lo < 1.5
    break
  end
  if $lo = 127
    break
  end
  if $hi = 0
    break
  end

  let slope = 10e-12
  if $previous >= 0
    let slope = ($delay - $previous_delay) / ($trial - $previous)
  end
  if slope <= 0
    let slope = 10e-12
  end
  let next = $trial + ceil((1.25e-9 - $delay) / slope)
  if $delay > 1.25e-9
    let next = $trial - ceil(($delay - 1.25e-9) / slope)
  end
  if next < $lo + 1
    let next = $lo + 1
  end
  if next > $hi - 1
    let next = $hi - 1
  end
  set previous = "$trial"
  set previous_delay = "$delay"
  set trial = "$&next"
end

if $hi - $lo > 1.5
  if $lo < 127
    if $hi > 0
      echo "Error: the code search ended without a bracket ($lo, $hi) after $runs runs"
      quit 1
    end
  end
end
set best = "$lo"
if $lo < 0
  set best = 0
end
if $lo >= 0
  if $hi < 128
    if $hi_delay - 1.25e-9 < 1.25e-9 - $lo_delay
      set best = "$hi"
    end
  end
end
echo "code_used = $best"
echo "code_search_runs = $runs"

* STATIC PAIR AT THAT CODE
foreach bit 0 1 2 3 4 5 6
  let level = floor($best / 2^$bit) - 2 * floor($best / 2^($bit + 1))
  alter vbit$bit dc = $&level
end
alter vstep dc = -0.02
tran 10p 17n
wrdata line_supply_low.txt v(inp) v(inn) v(launch) v(dly_under_test)
alter vstep dc = 0.02
tran 10p 17n
wrdata line_supply_high.txt v(inp) v(inn) v(launch) v(dly_under_test)
.endc

.end
