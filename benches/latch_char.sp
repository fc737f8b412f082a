lira-edge latch aperture and offset against trim, nominal devices
* At trims -15, -8, 0, 8 and 15 the testbench runs three successive-approximation searches of nine
* decisions: the differential level at which the latch turns over, then the timing of a falling and
* of a rising 3 mV/ps edge against the latch clock. The mean of the two edge timings is the sampling
* instant, because an offset shifts them by equal amounts in opposite directions.

.param period=1.6n t0=4n n_dummy=2 n_window=9 level_v=128m shift_s=128p
.param launch_high=0.3n open=1.15n close=1.55n change=1.05n
.param edge_slope=3e9 edge_v=150m edge_nominal=0.35n edge_return=1.15n return_slope=1e9
.csparam t_stop={t0+(n_dummy+15*n_window+1)*period}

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

* SEARCH LOOPS
* weight is the step of the present cycle, 1 at a window's first decision and halved at every later
* one. The update window opens 1.15 ns after the launch edge, after the slowest decision at ss
* (1.05 ns), and closes 0.25 ns before the earliest latch clock. vin holds the level of the level
* searches, shift the timing of the edge searches (1 V a ns).
bweight weight 0 v = (floor((time-t0)/period)-n_dummy < 0 ? 0 :
+ (floor((time-t0)/period)-n_dummy >= 15*n_window ? 0 :
+ pow(0.5, floor((time-t0)/period)-n_dummy - n_window*floor((floor((time-t0)/period)-n_dummy)/n_window))))
+ * min(1, max(0, (time-t0-period*floor((time-t0)/period)-open)/100p))
+ * min(1, max(0, (close-(time-t0-period*floor((time-t0)/period)))/100p))
* A level search steps down after a high decision. A falling edge read high crossed after the
* sampling instant and moves earlier, a rising edge read high crossed before it and moves later.
blevel 0 vin i = 1p/(close-open-100p) * level_v * v(weight) * (abs(v(mode)) < 0.5 ? 1 : 0) * (v(t) > {0.5*vdd} ? -1 : 1)
cvin vin 0 1p
rvin vin 0 1T
bshift 0 shift i = 1p/(close-open-100p) * shift_s*1e9 * v(weight) * (abs(v(mode)) < 0.5 ? 0 : -v(mode))
+ * (v(t) > {0.5*vdd} ? 1 : -1)
cshift shift 0 1p
rshift shift 0 1T

* LATCH INPUTS
* A falling edge of edge_slope between +-edge_v crosses zero edge_nominal plus the shift after the
* launch edge and returns slowly after edge_return. A rising edge is its mirror. 700 ohm and 40 fF
* stand in for the CTLE's load resistors and the wiring.
bedge edge 0 v = max(min(edge_v, max(-edge_v, -edge_slope*(time-t0-period*floor((time-t0)/period)
+ - edge_nominal - v(shift)*1n))),
+ min(edge_v, -edge_v + return_slope*(time-t0-period*floor((time-t0)/period) - edge_return)))
bdrive drive 0 v = abs(v(mode)) < 0.5 ? v(vin) : v(mode)*v(edge)
bsource_p source_p 0 v = 0.5*(v(outp)+v(outn)) + 0.5*v(drive)
bsource_n source_n 0 v = 0.5*(v(outp)+v(outn)) - 0.5*v(drive)
rsource_p source_p inp 700
rsource_n source_n inn 700
cwire_inp inp vss 40f
cwire_inn inn vss 40f

* SCHEDULE
* One window a search: level, falling edge, rising edge at each code. Code and mode change 1.05 ns
* after the launch edge of the last cycle of the window before, once dly has fallen on that cycle's
* decision.
vmode mode 0 pwl(
+ 0 0
+ {t0+(n_dummy+1*n_window-1)*period+change} 0 {t0+(n_dummy+1*n_window-1)*period+change+50p} 1
+ {t0+(n_dummy+2*n_window-1)*period+change} 1 {t0+(n_dummy+2*n_window-1)*period+change+50p} -1
+ {t0+(n_dummy+3*n_window-1)*period+change} -1 {t0+(n_dummy+3*n_window-1)*period+change+50p} 0
+ {t0+(n_dummy+4*n_window-1)*period+change} 0 {t0+(n_dummy+4*n_window-1)*period+change+50p} 1
+ {t0+(n_dummy+5*n_window-1)*period+change} 1 {t0+(n_dummy+5*n_window-1)*period+change+50p} -1
+ {t0+(n_dummy+6*n_window-1)*period+change} -1 {t0+(n_dummy+6*n_window-1)*period+change+50p} 0
+ {t0+(n_dummy+7*n_window-1)*period+change} 0 {t0+(n_dummy+7*n_window-1)*period+change+50p} 1
+ {t0+(n_dummy+8*n_window-1)*period+change} 1 {t0+(n_dummy+8*n_window-1)*period+change+50p} -1
+ {t0+(n_dummy+9*n_window-1)*period+change} -1 {t0+(n_dummy+9*n_window-1)*period+change+50p} 0
+ {t0+(n_dummy+10*n_window-1)*period+change} 0 {t0+(n_dummy+10*n_window-1)*period+change+50p} 1
+ {t0+(n_dummy+11*n_window-1)*period+change} 1 {t0+(n_dummy+11*n_window-1)*period+change+50p} -1
+ {t0+(n_dummy+12*n_window-1)*period+change} -1 {t0+(n_dummy+12*n_window-1)*period+change+50p} 0
+ {t0+(n_dummy+13*n_window-1)*period+change} 0 {t0+(n_dummy+13*n_window-1)*period+change+50p} 1
+ {t0+(n_dummy+14*n_window-1)*period+change} 1 {t0+(n_dummy+14*n_window-1)*period+change+50p} -1
+ )
vtrim4 trim_drive4 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+6*n_window-1)*period+change} {1*vdd} {t0+(n_dummy+6*n_window-1)*period+change+50p} {0*vdd}
+ )
rtrim4 trim_drive4 trim4 1k
vtrim3 trim_drive3 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+6*n_window-1)*period+change} {1*vdd} {t0+(n_dummy+6*n_window-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+9*n_window-1)*period+change} {0*vdd} {t0+(n_dummy+9*n_window-1)*period+change+50p} {1*vdd}
+ )
rtrim3 trim_drive3 trim3 1k
vtrim2 trim_drive2 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+3*n_window-1)*period+change} {1*vdd} {t0+(n_dummy+3*n_window-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+12*n_window-1)*period+change} {0*vdd} {t0+(n_dummy+12*n_window-1)*period+change+50p} {1*vdd}
+ )
rtrim2 trim_drive2 trim2 1k
vtrim1 trim_drive1 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+3*n_window-1)*period+change} {1*vdd} {t0+(n_dummy+3*n_window-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+12*n_window-1)*period+change} {0*vdd} {t0+(n_dummy+12*n_window-1)*period+change+50p} {1*vdd}
+ )
rtrim1 trim_drive1 trim1 1k
vtrim0 trim_drive0 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+3*n_window-1)*period+change} {1*vdd} {t0+(n_dummy+3*n_window-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+12*n_window-1)*period+change} {0*vdd} {t0+(n_dummy+12*n_window-1)*period+change+50p} {1*vdd}
+ )
rtrim0 trim_drive0 trim0 1k

* SLICE UNDER TEST
* Code 0, swap low. The comparator's launch edge rises at the start of every cycle and falls 0.3 ns
* later, once the line has started. At code 0 the line's reset can wait for launch to fall, and at
* ss it mostly does, so a launch as long as a symbol would hold dly high and leave the latch too
* little precharge before the next clock (doc/design_failures.rst). With this launch dly falls 0.27
* to 0.53 ns after it rises at every corner, as at the codes the lane trains.
vlaunch launch 0 pulse(0 {vdd} {t0} 40p 40p {launch_high} {period})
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
save v(vin) v(mode) v(inp) v(inn) v(dly) v(t) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5p $&t_stop 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata latch_char_wave.txt v(vin) v(mode) v(inp) v(inn) v(dly) v(t) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
