lira-edge latch offset against trim, one mismatch sample
* A state machine in behavioural sources runs 19 latch decisions in one transient. Each decision is
* held on a node of its own, and the trim and input level of every later decision follow from them:
*   0 to 4    the sign of the offset at zero input, by successive approximation over the trims in the
*             logic's own order (0, then 8 or -8, and so on), which ends on the pair of neighbouring
*             trims n and n+1 that read low and high
*   5 to 14   two decisions at each of n, n-1, n+1, n+2 and n+3, from 4 mV or from the neighbour's
*             bracket
*   15 to 18  two decisions at trim -15 and two at 15, at the level that the nearest row and the
*             nominal step predict and then a step that grows with the distance
* The logic's search ends on a trim from n-1 to n+3 in the full tables, so each of those is measured
* and the residual never comes from interpolation. It reached n+3 once the sequencer dropped two
* words after each change (tt sample 12 in the CI run of 8aa99fa), where it had reached n+2 at most. The post takes every decision from t itself and
* makes a row of each trim that read both high and low, so a prediction can leave a row wider or make
* the post fail, but never move it. The far rows give the table its span and the right sign away from
* the null, and the model interpolates linearly between rows.

* A decision costs about 240 Newton iterations of the whole slice, most of them on the line's edges,
* so the cost of the transient is set by the number of decisions. Launch edges are the lane's 2 ns
* apart at one trim. At 1.6 ns out_m and out_q were still 20 mV short of vdd at the next clock, so
* each decision leaned on the one before.
* A new trim reaches the latch slowly, although every trimctl node settles within 1 ns. A decision
* 0.57 ns after a change read the old trim, one 1.07 ns after a step from trim 0 to -8 read high where
* runs with more time read low, and one 1.27 ns after a step between 0 and -15 turned over about 5 mV
* nearer the old trim. The decision after a change is therefore launched later, by more after a
* larger step: 4 ns after a step of 8 codes, 3.5 ns after 4, 3 ns after 2 or 1 and within the near
* trims, and 4.5 ns before each far trim.
.param period=2n t0=2n launch_high=0.3n
.param near=4m trim_step=2.35m
.param l0=t0 l1={l0+4n} l2={l1+3.5n} l3={l2+3n} l4={l3+3n} l5={l4+3n} l6={l5+period} l7={l6+3n}
.param l8={l7+period} l9={l8+3n} l10={l9+period} l11={l10+3n} l12={l11+period}
.param l12b={l12+3n} l12c={l12b+period} l13={l12c+4.5n}
.param l14={l13+period} l15={l14+4.5n} l16={l15+period}
* A decision is captured 1.5 ns after its launch edge, once t has settled (1.38 ns at tt at the
* latest over the 16 samples), and the next trim and level apply from 1.75 ns. The run stops 1.95 ns
* after the last launch edge, and the post reads the last decision at the end of the wave.
.param capture=1.5n update=1.75n
.csparam t_stop={l16+1.95n}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
vvtt vtt 0 {vtt}
iiref vdd iref 20u
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
* stand in for the comparator and the other two slices
xcomp_diode ibias_comp ibias_comp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2_diode ibias_tap2 ibias_tap2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap3_diode ibias_tap3 ibias_tap3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON MODE
* The CTLE with its pad at vtt sets the latch inputs' common mode, as in the lane between edges.
* boost 2
rboost1 boost1 vdd 1k
rboost0 boost0 vss 1k
xctle vtt vtt outp outn boost1 boost0 ibias_ctle vdd vss ctle
* comparator, three slices and their wires on each output
cload_outp outp vss 40f
cload_outn outn vss 40f

* SEARCH STATE
.func after(x) {min(1, max(0, (time-x)/50p))}
.func slot(start, stop) {after(start+update) - after(stop+update)}
.func high(x) {x > 0.5 ? 1 : 0}
.func bit(x, j) {floor((abs(x)+0.25)/pow(2,j)) - 2*floor((abs(x)+0.25)/pow(2,j+1))}
.func negative(x) {x < -0.5 ? 1 : 0}

* decision launched at "at" on node d, 1 for high, with a 50 ps time constant
.subckt hold d t at=0
bhold 0 d i = 20m*(after(at+capture) - after(at+capture+150p))*((v(t) > 0.9 ? 1 : 0) - v(d))
chold d 0 1p
rhold d 0 1T
.ends
xhold0 d0 t hold at={l0}
xhold1 d1 t hold at={l1}
xhold2 d2 t hold at={l2}
xhold3 d3 t hold at={l3}
xhold4 d4 t hold at={l4}
xhold5 d5 t hold at={l5}
xhold6 d6 t hold at={l6}
xhold7 d7 t hold at={l7}
xhold9 d9 t hold at={l9}
xhold10 d10 t hold at={l10}
xhold11 d11 t hold at={l11}
xhold12b d12b t hold at={l12b}
xhold13 d13 t hold at={l13}
xhold15 d15 t hold at={l15}

* sign search at zero input, trim 0 first
btrial1 trial1 0 v = 8 - 16*high(v(d0))
btrial2 trial2 0 v = v(trial1) + 4 - 8*high(v(d1))
btrial3 trial3 0 v = v(trial2) + 2 - 4*high(v(d2))
btrial4 trial4 0 v = v(trial3) + 1 - 2*high(v(d3))
* n and its neighbours, held within the trim range
bn n 0 v = v(trial4) - high(v(d4))
bn_less n_less 0 v = max(v(n) - 1, -15)
bn_at n_at 0 v = max(v(n), -15)
bn_next n_next 0 v = min(v(n) + 1, 15)
bn_after n_after 0 v = min(v(n) + 2, 15)
bn_third n_third 0 v = min(v(n) + 3, 15)

* trim n reads low at zero input
blevel6 level6 0 v = high(v(d5)) ? 0.5*near : 2*near
bn_low n_low 0 v = high(v(d5)) ? (high(v(d6)) ? 0 : 0.5*near) : (high(v(d6)) ? near : 2*near)
bn_high n_high 0 v = high(v(d5)) ? (high(v(d6)) ? 0.5*near : near) : (high(v(d6)) ? 2*near : 3*near)
* trim n-1 from the bracket at n
blevel7 level7 0 v = v(n_high) + 0.5*near
* 1 mV off the bracket's end, so that no trim is decided twice at one level
blevel8 level8 0 v = high(v(d7)) ? v(n_low) - 0.25*near : v(n_high) + 1.5*near
bless_middle less_middle 0 v = high(v(d7)) ? 0.5*(v(n_low) + v(n_high) + 0.25*near) : v(n_high) + near
* trim n+1 reads high at zero input
blevel10 level10 0 v = high(v(d9)) ? -2*near : -0.5*near
bnext_low next_low 0 v = high(v(d9)) ? (high(v(d10)) ? -3*near : -2*near) : (high(v(d10)) ? -near : -0.5*near)
bnext_high next_high 0 v = high(v(d9)) ? (high(v(d10)) ? -2*near : -near) : (high(v(d10)) ? -0.5*near : 0)
* trim n+2 from the bracket at n+1
blevel11 level11 0 v = v(next_low) - 0.5*near
blevel12 level12 0 v = high(v(d11)) ? v(next_low) - 1.5*near : v(next_high) + 0.25*near
bafter_middle after_middle 0 v = high(v(d11)) ? v(next_low) - near : 0.5*(v(next_low) - 0.25*near + v(next_high))
* trim n+3 from the middle at n+2, a step of about half the near level lower
blevel12b level12b 0 v = v(after_middle) - 0.5*near
blevel12c level12c 0 v = high(v(d12b)) ? v(level12b) - near : v(level12b) + 0.75*near

* far trims, with a step that covers the spread of the step between samples
bfar_less far_less 0 v = 0.5*near + 0.35m*(v(n_less) + 15)
blevel13 level13 0 v = v(less_middle) + trim_step*(v(n_less) + 15)
blevel14 level14 0 v = v(level13) - (high(v(d13)) ? 1 : -1)*v(far_less)
bfar_after far_after 0 v = 0.5*near + 0.35m*(15 - v(n_after))
blevel15 level15 0 v = v(after_middle) - trim_step*(15 - v(n_after))
blevel16 level16 0 v = v(level15) - (high(v(d15)) ? 1 : -1)*v(far_after)

* TRIM AND INPUT OF THE DECISION UNDER WAY
* Each bit is a sum over the decisions, so it ramps straight from its old value to its new one.
.func magnitude_bit(j) {slot(l0,l1)*bit(v(trial1),j) + slot(l1,l2)*bit(v(trial2),j) + slot(l2,l3)*bit(v(trial3),j)
+ + slot(l3,l4)*bit(v(trial4),j) + slot(l4,l6)*bit(v(n_at),j) + slot(l6,l8)*bit(v(n_less),j)
+ + slot(l8,l10)*bit(v(n_next),j) + slot(l10,l12)*bit(v(n_after),j) + slot(l12,l12c)*bit(v(n_third),j)
+ + slot(l12c,l16)}
btrim4 trim_drive4 0 v = vdd*(slot(l0,l1)*negative(v(trial1)) + slot(l1,l2)*negative(v(trial2))
+ + slot(l2,l3)*negative(v(trial3)) + slot(l3,l4)*negative(v(trial4)) + slot(l4,l6)*negative(v(n_at))
+ + slot(l6,l8)*negative(v(n_less)) + slot(l8,l10)*negative(v(n_next)) + slot(l10,l12)*negative(v(n_after))
+ + slot(l12,l12c)*negative(v(n_third)) + slot(l12c,l14))
btrim3 trim_drive3 0 v = vdd*magnitude_bit(3)
btrim2 trim_drive2 0 v = vdd*magnitude_bit(2)
btrim1 trim_drive1 0 v = vdd*magnitude_bit(1)
btrim0 trim_drive0 0 v = vdd*magnitude_bit(0)
rtrim4 trim_drive4 trim4 1k
rtrim3 trim_drive3 trim3 1k
rtrim2 trim_drive2 trim2 1k
rtrim1 trim_drive1 trim1 1k
rtrim0 trim_drive0 trim0 1k
bvin vin 0 v = slot(l4,l5)*near + slot(l5,l6)*v(level6) + slot(l6,l7)*v(level7) + slot(l7,l8)*v(level8)
+ - slot(l8,l9)*near + slot(l9,l10)*v(level10) + slot(l10,l11)*v(level11) + slot(l11,l12)*v(level12)
+ + slot(l12,l12b)*v(level12b) + slot(l12b,l12c)*v(level12c)
+ + slot(l12c,l13)*v(level13) + slot(l13,l14)*v(level14) + slot(l14,l15)*v(level15) + slot(l15,l16)*v(level16)

* LATCH INPUTS
* 700 ohm and 40 fF stand in for the CTLE's load resistors and the wiring, so kickback reaches the
* inputs as it would in the lane.
bsource_p source_p 0 v = 0.5*(v(outp)+v(outn)) + 0.5*v(vin)
bsource_n source_n 0 v = 0.5*(v(outp)+v(outn)) - 0.5*v(vin)
rsource_p source_p inp 700
rsource_n source_n inn 700
cwire_inp inp vss 40f
cwire_inn inn vss 40f

* SLICE UNDER TEST
* Code 0, swap low. The comparator's launch edge rises at the start of every cycle and falls 0.3 ns
* later, once the line has started. At code 0 the line's reset can wait for launch to fall, and at
* ss it mostly does, so a launch as long as a symbol would hold dly high and leave the latch too
* little precharge before the next clock (doc/design_failures.rst). With this launch dly falls 0.27
* to 0.53 ns after it rises at every corner, as at the codes the lane trains.
vlaunch launch 0 pwl(0 0
+ {l0} 0 {l0+40p} {vdd} {l0+40p+launch_high} {vdd} {l0+80p+launch_high} 0
+ {l1} 0 {l1+40p} {vdd} {l1+40p+launch_high} {vdd} {l1+80p+launch_high} 0
+ {l2} 0 {l2+40p} {vdd} {l2+40p+launch_high} {vdd} {l2+80p+launch_high} 0
+ {l3} 0 {l3+40p} {vdd} {l3+40p+launch_high} {vdd} {l3+80p+launch_high} 0
+ {l4} 0 {l4+40p} {vdd} {l4+40p+launch_high} {vdd} {l4+80p+launch_high} 0
+ {l5} 0 {l5+40p} {vdd} {l5+40p+launch_high} {vdd} {l5+80p+launch_high} 0
+ {l6} 0 {l6+40p} {vdd} {l6+40p+launch_high} {vdd} {l6+80p+launch_high} 0
+ {l7} 0 {l7+40p} {vdd} {l7+40p+launch_high} {vdd} {l7+80p+launch_high} 0
+ {l8} 0 {l8+40p} {vdd} {l8+40p+launch_high} {vdd} {l8+80p+launch_high} 0
+ {l9} 0 {l9+40p} {vdd} {l9+40p+launch_high} {vdd} {l9+80p+launch_high} 0
+ {l10} 0 {l10+40p} {vdd} {l10+40p+launch_high} {vdd} {l10+80p+launch_high} 0
+ {l11} 0 {l11+40p} {vdd} {l11+40p+launch_high} {vdd} {l11+80p+launch_high} 0
+ {l12} 0 {l12+40p} {vdd} {l12+40p+launch_high} {vdd} {l12+80p+launch_high} 0
+ {l12b} 0 {l12b+40p} {vdd} {l12b+40p+launch_high} {vdd} {l12b+80p+launch_high} 0
+ {l12c} 0 {l12c+40p} {vdd} {l12c+40p+launch_high} {vdd} {l12c+80p+launch_high} 0
+ {l13} 0 {l13+40p} {vdd} {l13+40p+launch_high} {vdd} {l13+80p+launch_high} 0
+ {l14} 0 {l14+40p} {vdd} {l14+40p+launch_high} {vdd} {l14+80p+launch_high} 0
+ {l15} 0 {l15+40p} {vdd} {l15+40p+launch_high} {vdd} {l15+80p+launch_high} 0
+ {l16} 0 {l16+40p} {vdd} {l16+40p+launch_high} {vdd} {l16+80p+launch_high} 0
+ )
xtap launch inp inn vss vss vss vss vss vss vss trim4 trim3 trim2 trim1 trim0 vss
+ dly t ibias_tap1 vdd vss tap_slice
cdecoder t vss 5f

* POWER-UP STATE
* The operating point can leave the launch catcher in any of its states, and a slice that starts
* mid-run fires once at power-up and leaves its open load plates charged otherwise. The slice
* starts idle, armed and with both nodes reset, as it is between symbols.
.ic v(xtap.armed)={vdd} v(xtap.armed_b)=0 v(xtap.go)=0 v(xtap.go_b)={vdd} v(xtap.node1)=0 v(xtap.node2)={vdd}

.options klu

.control
save v(vin) v(dly) v(t) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5p $&t_stop 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata latch_offset_wave.txt v(vin) v(dly) v(t) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
