lira-edge front end, step response through both traces

.include $ROOT/channel/trace_8mm.spice
.include $ROOT/channel/trace_25mm.spice
* one rising transmitter edge, written by tx_pwl
.include tx_step.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vvtt_tx vtt_tx 0 {vtt}
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref 20u

* BOOST REGISTER
* boost1_level and boost0_level come from the script, as the lane sets them
vboost1 boost1_drive 0 {vdd*boost1_level}
vboost0 boost0_drive 0 {vdd*boost0_level}
rboost1 boost1_drive boost1 1k
rboost0 boost0_drive boost0 1k

* TRACES
* Both traces hang on the one front end, and the control block opens one of them at a time
* (1 mohm in, 1 Tohm out). One front end halves the netlist, whose expansion costs more
* than either transient.
rtx_8mm tx_open tx_out_8mm 50
xtrace_8mm tx_out_8mm far_8mm trace_8mm
rselect_8mm far_8mm pad 1m
rtx_25mm tx_open tx_out_25mm 50
xtrace_25mm tx_out_25mm far_25mm trace_25mm
rselect_25mm far_25mm pad 1T

* FRONT END
xbias iref vdd 0 ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
xterm pad vtt 0 rx_term
xctle pad vtt outp outn boost1 boost0 ibias_ctle vdd 0 ctle
cwire_outp outp 0 15f
cwire_outn outn 0 15f
xcomp outp outn launch ibias_comp vdd 0 ct_comparator
cwire_launch launch 0 20f
* clock inputs of the slices, the deserialiser and the divider
cclock_inputs launch 0 60f

* SLICES AS LOAD
* The slices' launch inputs are held low, so the latches load the CTLE in reset and add no
* kickback. Their kickback follows rising edges alone and would not superpose.
rhold hold 0 1k
xtap1 hold outp outn hold hold hold hold hold hold hold hold hold hold hold hold hold
+ dly1 t1 ibias_tap1 vdd 0 tap_slice
xtap2 hold outp outn hold hold hold hold hold hold hold hold hold hold hold hold hold
+ dly2 t2 ibias_tap2 vdd 0 tap_slice
xtap3 hold outp outn hold hold hold hold hold hold hold hold hold hold hold hold hold
+ dly3 t3 ibias_tap3 vdd 0 tap_slice
cdecoder1 t1 0 5f
cdecoder2 t2 0 5f
cdecoder3 t3 0 5f

* POWER-UP STATE
* The operating point can leave the launch catcher in any of its states, and a slice that starts
* mid-run fires once at power-up and leaves its open load plates charged otherwise. Every slice
* starts idle, armed and with both nodes reset, as it is between symbols.
.ic v(xtap1.armed)={vdd} v(xtap1.armed_b)=0 v(xtap1.go)=0 v(xtap1.go_b)={vdd} v(xtap1.node1)=0 v(xtap1.node2)={vdd}
.ic v(xtap2.armed)={vdd} v(xtap2.armed_b)=0 v(xtap2.go)=0 v(xtap2.go_b)={vdd} v(xtap2.node1)=0 v(xtap2.node2)={vdd}
.ic v(xtap3.armed)={vdd} v(xtap3.armed_b)=0 v(xtap3.go)=0 v(xtap3.go_b)={vdd} v(xtap3.node1)=0 v(xtap3.node2)={vdd}

* Each record runs 8.05 ns past the edge at 0.25 ns, and the step tables read 8 ns of it. The
* circuit holds its operating point until the edge, so the edge comes early: at 1 ns it gave the
* same tables within 1 nV at tt, for 11 % more time points.
* A 10 ps step cap moves the 50 % crossing by 0.5 ps against 5 ps, for two thirds of the time.
* KLU moves the step tables by less than 1 uV at tt against the default solver.
.options klu
.save v(tx_open) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p 8.3n 0 10p
wrdata frontend_step_8mm.txt v(tx_open) v(outp) v(outn)
alter rselect_8mm = 1e12
alter rselect_25mm = 1e-3
tran 2p 8.3n 0 10p
wrdata frontend_step_25mm.txt v(tx_open) v(outp) v(outn)
.endc
.end
