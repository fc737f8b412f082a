lira-edge latch offset against trim, one mismatch sample
* Signed trim -15 to 15 in one transient. A successive-approximation loop in the testbench moves the
* differential input after every decision, halving its step, so the input converges on the level at
* which the latch turns over. Code -15 gets a wide search from zero, every later code a narrow one
* from the level found at the code before.

* A decision costs about 210 Newton iterations of the whole slice, most of them on the line's edges
* whatever the period, so the cost of the transient is set by the number of decisions. A narrow
* search takes 3 decisions with steps of 8 and 4 mV and then moves 2 mV, which leaves a 4 mV bracket
* and reaches 12 mV either side of the level before. A code moves the offset by about 2 mV at tt, and
* the post fails a code whose decisions never turn or contradict each other.
* The period is the lane's 2 ns. At 1.6 ns out_m and out_q were still 20 mV short of vdd at the next
* clock, so each decision leaned on the one before and the table zigzagged by about 4 mV between
* neighbouring codes.
.param period=2n t0=4n n_dummy=2 n_wide=9 n_warm=3 wide_v=128m warm_v=8m
* The update window opens 1.6 ns after the launch edge, after t has settled (1.38 ns at tt at the
* latest over the 16 samples), and closes 0.35 ns before the next latch clock.
.param launch_high=0.3n open=1.6n close=1.9n change=1.05n
.csparam t_stop={t0+(n_dummy+n_wide+30*n_warm+1)*period}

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

* SEARCH LOOP
* vin holds the differential input. After each decision it steps down if t is high and up if t is
* low, by wide_v or warm_v halved at every cycle of the code. The cycle count within a code is taken
* half a cycle past its integer, because the B-source divides by n_warm=3 through its reciprocal and
* floor(12/3) then gives 3, which cut the first step of each code to one eighth.
bweight weight 0 v = (floor((time-t0)/period)-n_dummy < 0 ? 0 :
+ (floor((time-t0)/period)-n_dummy < n_wide ? wide_v*pow(0.5, floor((time-t0)/period)-n_dummy) :
+ (floor((time-t0)/period)-n_dummy >= n_wide+30*n_warm ? 0 :
+ warm_v*pow(0.5, floor((time-t0)/period)-n_dummy-n_wide
+ - n_warm*floor((floor((time-t0)/period)-n_dummy-n_wide+0.5)/n_warm)))))
+ * min(1, max(0, (time-t0-period*floor((time-t0)/period)-open)/100p))
+ * min(1, max(0, (close-(time-t0-period*floor((time-t0)/period)))/100p))
* a window is worth close-open-100p at full height, so it moves vin by the peak of v(weight)
bstep 0 vin i = 1p/(close-open-100p) * v(weight) * (v(t) > {0.5*vdd} ? -1 : 1)
cstep vin 0 1p
rstep vin 0 1T

* LATCH INPUTS
* 700 ohm and 40 fF stand in for the CTLE's load resistors and the wiring, so kickback reaches the
* inputs as it would in the lane.
bsource_p source_p 0 v = 0.5*(v(outp)+v(outn)) + 0.5*v(vin)
bsource_n source_n 0 v = 0.5*(v(outp)+v(outn)) - 0.5*v(vin)
rsource_p source_p inp 700
rsource_n source_n inn 700
cwire_inp inp vss 40f
cwire_inn inn vss 40f

* TRIM CODES
* One code a window: -15 for the wide search, then -14 to 15. Each code changes 1.05 ns after the
* launch edge of the last cycle of the window before, once dly has fallen on that cycle's decision.
vtrim4 trim_drive4 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+n_wide+14*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+14*n_warm-1)*period+change+50p} {0*vdd}
+ )
rtrim4 trim_drive4 trim4 1k
vtrim3 trim_drive3 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+n_wide+7*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+7*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+22*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+22*n_warm-1)*period+change+50p} {1*vdd}
+ )
rtrim3 trim_drive3 trim3 1k
vtrim2 trim_drive2 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+n_wide+3*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+3*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+7*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+7*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+11*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+11*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+18*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+18*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+22*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+22*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+26*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+26*n_warm-1)*period+change+50p} {1*vdd}
+ )
rtrim2 trim_drive2 trim2 1k
vtrim1 trim_drive1 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+n_wide+1*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+1*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+3*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+3*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+5*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+5*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+7*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+7*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+9*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+9*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+11*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+11*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+13*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+13*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+16*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+16*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+18*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+18*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+20*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+20*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+22*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+22*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+24*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+24*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+26*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+26*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+28*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+28*n_warm-1)*period+change+50p} {1*vdd}
+ )
rtrim1 trim_drive1 trim1 1k
vtrim0 trim_drive0 0 pwl(
+ 0 {1*vdd}
+ {t0+(n_dummy+n_wide+0*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+0*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+1*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+1*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+2*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+2*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+3*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+3*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+4*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+4*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+5*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+5*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+6*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+6*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+7*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+7*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+8*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+8*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+9*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+9*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+10*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+10*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+11*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+11*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+12*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+12*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+13*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+13*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+14*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+14*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+15*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+15*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+16*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+16*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+17*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+17*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+18*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+18*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+19*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+19*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+20*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+20*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+21*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+21*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+22*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+22*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+23*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+23*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+24*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+24*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+25*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+25*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+26*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+26*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+27*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+27*n_warm-1)*period+change+50p} {1*vdd}
+ {t0+(n_dummy+n_wide+28*n_warm-1)*period+change} {1*vdd} {t0+(n_dummy+n_wide+28*n_warm-1)*period+change+50p} {0*vdd}
+ {t0+(n_dummy+n_wide+29*n_warm-1)*period+change} {0*vdd} {t0+(n_dummy+n_wide+29*n_warm-1)*period+change+50p} {1*vdd}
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
save v(vin) v(dly) v(t) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 5p $&t_stop 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata latch_offset_wave.txt v(vin) v(dly) v(t) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
