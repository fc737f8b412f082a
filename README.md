# lira-edge

lira-edge is a PLL-free receiver slice for single-ended die-to-die lanes in SKY130 at 1.8 V. It receives
2-bit pulse-width-modulated symbols on a 500 MHz carrier (1 Gb/s) and delivers an 8-bit word at 125 MHz.
Every symbol starts with a rising edge, and its value is the position of its falling edge. The falling
edge is timed against the symbol's own rising edge, so no clock is forwarded and no PLL or DLL is needed.
The technique follows "Self Referenced Edge Detection for CMOS PWM Transceiver" (K. Mounika,
P. Chiranjeevi), sections II and III.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the document to integrate the slice from:
its pins, supplies, registers, training and host sequence, boost settings, operating conditions,
every result of the last CI run with its view, the energy of each block, the drawn slice's area, and
the known limits.

```
 TX model -- trace 8/25 mm -- pad --+-- rx_term (50 ohm to vtt)
 (50 ohm)   200 fF at each end      +-- ctle --+-- ct_comparator -- launch --+-- tap_slice x3 -- t1 t2 t3 -- thermo_decoder -- sym1 sym0
                                     vtt ------+   outp/outn ----------------+   (launch catcher, two starved                |
                                                   (latch inputs)                 nodes, StrongARM with trim, SR latch)     |
                                     launch -- deserialiser (1:4, load from word_divider) -- word[7:0] -----+
                                            +- word_divider (/4) -- clk_word ---------------------------------+-- lira_rx_logic
                                                                                                                  (training, PRBS7 check,
                                     codes, trims, swap, sel, boost <---------------------------------------------  host registers)
```

The logic (`rtl/`) trains the slice itself. The transmitter sends 0, 1, 2, 3, 3 repeated, the logic
finds the pattern's phase, trims each latch's offset until its edge codes with the input swapped and
unswapped coincide and then to a fraction of a code by comparing the swapped and unswapped counts at
each trial trim, centres each latch between two neighbouring edges, and checks 16 words before it sets
done. The host then switches the transmitter to PRBS7, and the checker counts errors.

## Results

The slice is now drawn, and every bench of the receiver simulates the extracted slice (capacitance
only) in place of its schematic; the other blocks stay schematic, which is why the sign-off's table
calls these rows "on the schematic". The figures below come from the whole CI run on a clean clone
(`signoff run signoff/lira_rx.toml`, commit 1c4fead). The lane carries 160 PRBS7 symbols through the
25 mm trace with 40 mVpp of 125 MHz ripple on vdd, using the codes and trims that the logic found on
the link model at the same corner, on the committed parameter set of that corner (`model/params/`),
which the model bench's own characterisation gave back in the same run, every number within 1e-5 of
its column's largest magnitude. It runs as two decks at once, each measuring its half of the 152
symbols after 8 settling symbols of its own, and compares 272 to 288 bits: only words whose four
symbols all lie in a deck's measured half are compared, so the two decks compare 16 to 32 bits fewer
than the one deck of 164 symbols did before (296 to 304). A transistor run this short proves no low
error rate, and ngspice's devices are noiseless in transient. The model's rates are estimates over a million bits a trace, with 3 ps rms of edge jitter
on every transmitter edge and 1 mV rms of noise at every latch decision.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors (lane, extracted slice) | 0 | 0 | 0 | 0 |
| Bits compared (lane) | 272 | 288 | 288 | 254 or more |
| Timing margin, worst latch (lane, extracted slice) | 100.4 ps | 88.1 ps | 108.2 ps | 50 ps or more |
| Model margin on the same symbols and codes (lane, model replay) | 104.9 ps | 90.8 ps | 111.1 ps | |
| Model against transistors (lane) | 4.5 % | 3.1 % | 2.6 % | 20 % or less |
| Receiver energy (lane, vdd and iref) | 14.9 pJ/bit | 13.3 pJ/bit | 16.3 pJ/bit | 20 pJ/bit at tt |
| Codes, latches 1 to 3 (training on the model) | 33, 56, 77 | 21, 45, 65 | 43, 68, 90 | |
| Trims, latches 1 to 3 (training on the model) | 1, 1, 3 | -4, -2, -1 | 2, 3, 2 | |
| Calibration, 8 mm / 25 mm (model) | 2554 / 2652 | 2581 / 2651 | 2469 / 2839 | 4096 word clocks |
| PRBS7 bit errors, 8 mm / 25 mm (model, 10^6 bits each) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Model margin after training, 8 mm / 25 mm (model) | 109.6 / 104.5 ps | 100.0 / 90.7 ps | 113.1 / 110.2 ps | |
| Committed parameter numbers not given back (model) | 0 | 0 | 0 | 0 |
| Sampling delay at code 0 (delay, extracted slice) | 0.477 ns | 0.557 ns | 0.410 ns | 0.6 ns or less |
| Sampling delay at code 0 in the lane's own drive, worst of both traces (lane_delay, extracted slice) | 0.493 ns | 0.575 ns | 0.424 ns | 0.6 ns or less |
| Sampling delay at code 127 (delay, extracted slice) | 1.681 ns | 1.912 ns | 1.456 ns | 1.4 ns or more |
| Largest sampling delay that a held code gives to every symbol at the 2 ns period, worst of both traces, and its code (lane_range, extracted slice) | 1.578 ns, 108 | 1.514 ns, 92 | 1.659 ns, 124 | 1.4 ns or more |
| Largest delay step (delay, extracted slice) | 12.0 ps | 14.2 ps | 10.2 ps | 20 ps or less |
| Non-monotonic steps (delay, extracted slice) | 0 | 0 | 0 | 0 |
| Major carries not rising, code 127 (carries, extracted slice) | 0, 1.661 ns | 0, 1.889 ns | 0, 1.432 ns | 0, 1.4 ns or more |
| Supply sensitivity, worst of step and ripple (delay_supply) | 0.690 ps/mV | 0.768 ps/mV | 0.714 ps/mV | 0.5 ps/mV or less |
| Static supply term (delay_supply) | -0.391 ps/mV | -0.571 ps/mV | -0.253 ps/mV | |
| Latch residual after trim, worst of 16 mismatch samples (latch_offset) | 1.08 ps | | | 15 ps or less |
| Logic bench cases failed, all sets / tt set (logic, no corner) | 0 of 48 / 0 of 16 | | | 0 |

The sign-off runs the mismatch samples at tt alone. The supply sensitivity is over its row at every
corner, and stands in `signoff/pending` with every other open item and their reasons. On the
parameter sets of this run the logic bench passes all 48 cases; on earlier sets it failed two ss
cases, whose trim table is not monotonic (block/latch_trim_range). The datasheet gives every figure of the same run, with the energy of each block, which the
lane bench now takes from a current-sense source on each block's vdd terminal.

![Eye at the latch inputs, tt, ss and ff](doc/lane_eye.png)

The eye above is from the extracted-slice lane of the CI run of 1c4fead (both decks, 152 measured
symbols a corner), folded on each symbol's own rising crossing, with the mean sampling instant of
each latch (latch clock plus the aperture at its trim, which the lane bench prints). It is drawn by
`scripts/plot_eye.py` (`make eye-plot RUN=clone`) from that run's `lane_wave.txt` files.
`doc/channel_loss.png` shows the loss of both traces, drawn by `scripts/plot_channel.py` from a
channel bench run. The plot scripts need Debian's `python3-matplotlib` and run with
`/usr/bin/python3`; CI does not redraw the plots.

## Drawn tap slice

One tap slice is drawn by `layout/tap_slice.py`, a klayout.db script that reads the slice's schematic
and places each of its transistors and MIM units by a floorplan written in the script. Each
transistor is a cell of vertical fingers with its body tap and its terminals on met1 pads at one
edge. The nmos and pmos halves of each function face each other across their channels: one met2
track a net, met1 exits from the pads, and met3 spines between rows. The load units form eight rows,
each MIM over its own switch with the channel clear of the plates, and node1 and node2 join their
MIM top plates on met4 trunks that come down between the two halves to the delay line. The
StrongARM's core has a row pair of its own, with its input pair split ABBA about the tail. `make
layout` writes `build/gds/tap_slice.gds`, which is never committed.

![Layout of the tap slice](doc/tap_slice_layout.png)

`signoff/tap_slice.toml` signs the slice off alone: DRC in the kit's KLayout deck and Magic's full
rules, LVS by Magic and Netgen, capacitance-only extraction, and `slice_delay_step` on the bench
`slice_delay`, which drives launch from the comparator's output inverter, loads launch and dly as the
receiver does and t with 5 fF, and times every code from launch to dly on the folded extracted
netlist. `signoff/lira_rx.toml` gives the slice its layout key, so every bench of the receiver
simulates the extracted netlist.

| Figure (`signoff run signoff/tap_slice.toml`, CI run of 1c4fead) | tt | ss | ff |
|---|---|---|---|
| Area | 11844 um2 (76.8 by 154.2 um) | | |
| Wiring capacitance, all nets | 1431 fF | | |
| DRC (KLayout and Magic), LVS, extraction | pass | | |
| Delay from launch to dly at code 0 (slice_delay, extracted) | 0.309 ns | 0.358 ns | 0.264 ns |
| Delay from launch to dly at code 127 (slice_delay, extracted) | 1.513 ns | 1.720 ns | 1.299 ns |
| Largest step (slice_delay, extracted; row slice_delay_step, 20 ps or less) | 12.0 ps | 15.0 ps | 10.0 ps |
| Non-monotonic steps (slice_delay, extracted) | 0 | 0 | 0 |

The slice's configuration ended `SIGNOFF PASS tap_slice`. Its launch driver is the comparator's
output stage fed with out4's ramps at ss, so launch's edges there are those of the receiver at ss.

Drawing the slice moved the design. The open load units load their node through their floating
plates, whose drawn fringe came to 1.1 fF each against the switch's junction alone in the schematic,
so code 0 at ss first read 0.77 ns. The units are now 2.4 um MIM, the sources 44 and 32 units, the
clock buffer 16 um, and the go_b pull-down, the arming latch's go pull-up and the StrongARM, SR latch
and output mux are wider. The decisions then reached the deserialiser too late at ss, so the
deserialiser and word divider now clock on launch delayed by six inverters. Each step is in
`doc/design_failures.rst`.

## Blocks

Each block is one hand-written SPICE subcircuit under `circuits/`, built from the kit's devices
(sky130_fd_pr) with junction areas on every transistor. The schematic blocks carry estimated wire
loads on long nets; the tap slice is drawn, and every bench simulates its extracted netlist.
`circuits/lira_rx.spice` joins them and is never listed to sign-off by itself.

| Block | Ports | Function |
|---|---|---|
| rx_term | pad vtt vss | 50 ohm poly termination to vtt, MIM decoupling on vtt |
| ctle | pad vtt outp outn boost1 boost0 ibias vdd vss | source-degenerated pair, pad against vtt, 0 to 6 dB of boost near 2 GHz |
| ct_comparator | inp inn launch ibias vdd vss | two gain stages, hysteresis, CMOS replica of the PWM waveform |
| tap_slice | launch inp inn code6..code0 trim4..trim0 swap dly t ibias vdd vss | launch catcher and two starved nodes with 2.4 um MIM loads, reset from its own output; StrongARM latch with signed varactor trim and input swap; NOR SR latch; drawn (`layout/tap_slice.py`) |
| thermo_decoder | t1 t2 t3 sel1 sel0 sym1 sym0 vdd vss | ones count, or one latch alone for training |
| deserialiser | sym1 sym0 launch load word7..word0 vdd vss | 4-symbol shift register and word register on launch |
| word_divider | launch load clk_word vdd vss | self-starting Johnson counter, load decode |
| bias | iref vdd vss ibias_ctle ibias_comp ibias_tap1..3 | mirrors the 20 uA bench reference; the tap current falls with vdd to hold the line delay |

The package traces (`channel/`) are RLGC ladders with skin-effect and dielectric branches and 200 fF of pad
capacitance at each end. They and the transmitter, a PWL source written by `build/bin/tx_pwl`, are bench
models and not part of the IP. No compliance with any standard is claimed for them.

## Logic and link model

The logic is synthesisable SystemVerilog under `rtl/`: `lira_cal_seq` (training sequencer with time-outs),
`lira_prbs7_check`, `lira_regs` (host registers on `clk_host`), `lira_cdc` (start toggle, handshakes and
loss of signal) and the top `lira_rx_logic`. Yosys reads it with `read_slang`, Verilator lints it with
every warning on, and `tests/logic/` holds its Icarus benches and the reset test.

| Address | Register | Fields |
|---|---|---|
| 0 | CONTROL | write: bit 0 start, bits 2:1 boost (taken only while idle, clears done), bit 3 override |
| 1 | STATUS | bit 0 busy, 1 done, 2 fail, 3 lock, 4 loss of signal, 5 E0 extrapolated, bits 11:8 failing phase (1 alignment, 2 to 4 trim, 5 to 7 delay search, 8 check, 9 to 11 trim vernier, latches 1 to 3) |
| 2 to 4 | LATCH1 to LATCH3 | bits 6:0 code, bits 12:8 trim (bit 12 the sign); written while override is set |
| 5 | ERRORS | PRBS7 error count, saturating |
| 6 | CAL_CLOCKS | word clocks from start to done or fail |
| 7 | PHASE | training pattern phase found |
| 8 to 11 | EDGE0 to EDGE3 | edges in codes, 7.4 fixed point, EDGE0 signed |

The host copies a calibration's results (codes and trims, CAL_CLOCKS, PHASE, EDGE0 to EDGE3 and
STATUS's done, fail, E0 and failing phase) once, straight from the sequencer's registers, and busy
clears a host clock after they arrive, never before; during a calibration these registers read the
results of the one before, and a start waits until those have crossed. ERRORS has a 16-bit handshake
of its own, and while clk_word is stopped every register reads the last value that crossed, with
loss of signal set.

The logic goes through the kit's stock OpenROAD flow on sky130hd (`$FLOW_HOME`) by one short
script, `flow/run_flow.sh` (`make flow`), with `flow/config.mk` and the constraints in
`flow/constraint.sdc`. Yosys reads the same RTL with `read_slang`. The flow repairs and times
ss_100C_1v60 and ff_n40C_1v95 (`CORNERS = slow fast`) with a 5 % derate on every delay. The
constraints declare clk_word (8 ns) and clk_host (10 ns) asynchronous, bound every crossing
between them to one clk_word period of data path (`set_max_delay -ignore_clock_latency`, no hold
check), give word[7:0] the lane's timing (the word register loads about 4.15 ns before clk_word
rises, so the word arrives 3.85 ns after one edge and holds until 3.85 ns after the next), and give
the controls to the slice 5.85 ns from the clk_word edge that changes them, because the sequencer
drops the two words after a change (`doc/design_failures.rst`, section Logic and model). The `flow`
bench runs the script and reads its figures from the flow's own reports: the worst slack of each
corner alone from the routed, extracted design, the derate from the constraints that the timer
writes back, the detailed router's violations, and `check_setup`. It logs the worst paths after the
clock tree, before repair, and after routing. It then runs the Icarus reset test on the routed
netlist with the kit's sky130hd cell models and each corner's SDF, with clk_word running and
stopped. Icarus 13 reads the cell models' timing checks and does not run them, which a one-flop probe
shows in every run, so no flop's notifier is disabled and no timing check is judged there.
Last, it trains the routed netlist with each corner's SDF against the lane stub (reset, a register
written and read back, a full calibration, every register read) and compares its outputs clock for
clock with the RTL run of the same stimulus (`tests/logic/run_gate_train_test.sh`). The word reaches
the logic 3.85 ns after clk_word rises, and the controls are sampled, by the stub and the comparison,
0.1 ns before the next clk_word edge, host_rdata and boost 0.1 ns before the next clk_host edge. In
this case clk_host runs at 16 ns with every edge 4 ns from a clk_word edge, so that each crossing
lands on the same clock with and without delays. Unknown output bits and output samples that differ
from the RTL run are counted.

| Figure (`flow` bench, CI run of 77cc4ab, 4 threads, routed and extracted) | slow, ss_100C_1v60 | fast, ff_n40C_1v95 | Limit |
|---|---|---|---|
| Worst setup slack, each corner alone | +0.468 ns | +3.121 ns | 0 or more |
| Worst hold slack, each corner alone | +0.326 ns | +0.128 ns | 0 or more |
| Derate held by the timer | 5 % | | 5 % or more |
| Detailed-routing violations | 0 | | 0 |
| Antenna-violating nets (pins) after the last antenna repair | 0 (0) | | 0 (project row) |
| Max slew, capacitance and fanout violations (finish report) | 0, 0, 0 | | 0 (project rows) |
| `check_setup` warnings | 0 | | 0 (project row) |
| Reset test on the routed netlist with the corner's SDF: unknown output bits, stopped-clock mismatches | 0, 0 | 0, 0 | 0 (project rows) |
| Training case on the routed netlist with the corner's SDF: unknown output bits, samples unlike the RTL run | 0, 0 | 0, 0 | 0 (project rows) |

| Design figure (same run) | Value | CI run of 1e62e83 |
|---|---|---|
| Synthesised cells, area (ABC speed script) | 4558, 45256 um2 | 4537, 48971 um2 |
| Flops | 880 | 983 |
| Cells after placement | 5838 | |
| Routed cells, cell area | 6039, 51788 um2 | 6511, 57007 um2 |
| Core, die (`CORE_UTILIZATION` 50, 4 um core margin) | 89874 um2, 95388 um2 (309 by 309 um) | die 123830 um2 (352 by 352 um) |
| Flow wall time, CPU time (`flow_wall_s`, `flow_cpu_s`) | 433 s, 990 s (4 threads) | about 1900 s (1 thread) |
| Flow bench wall time, CPU time with the gate-level tests (`wall_s`, `cpu_s`) | 479 s, 1037 s | 1941 s of CPU |

The logic did not change in the CI run of 1c4fead, which gave the same slack, cell counts and areas,
and took 617 s of wall time and 1234 CPU s for the flow (679 s and 1296 s for the bench).

The worst setup path at the slow corner ends on the sequencer's state register from word[1]
(`sequencer.state[0]`), and the worst hold checks are reset releases (removal) of a sequencer
register at the slow corner (`sequencer.bracket_sum[3]`) and, at the fast corner, a host register's
data input (`registers.override`, +0.128 ns). The bench runs the flow in `LIRA_FLOW_THREADS` threads
(a whole number from 1 to 64; by default the machine's cores, at most 4) and prints the flow's wall
and CPU time beside those of the whole bench. Global and detailed routing take about 80 % of the
flow. Antenna repair after global routing mends the nets before detailed routing, which ran once in
that run (eight passes, no antenna violation after them). In trials on the RTL before the host-side
rework one net still broke its rule after detailed routing, and the stock repair then added a diode
and routed again, at about 3 CPU minutes (`doc/design_failures.rst`, section Sign-off cost). The
flow's CPU time is over the 15 minutes that the plan gives it (`ci/flow_cpu` in `signoff/pending`).

In the same run the training case compared 3021 word clocks of controls and 1511 host clocks of
host_rdata and boost (27190 port samples) at each corner, with a calibration of 2948 word clocks,
and found no unknown bit and no mismatch. Run by hand on a routed netlist from a trial of the flow
settings (before the host-side rework), OpenSTA, given that netlist's SDF and the case's own clocks
and stimulus, found every crossing 2.2 ns or more ahead of the edge that samples it at the slow
corner; that check is not part of the bench.

The link model (`model/`) is a bit-by-bit C++ simulator around the Verilated logic. For each symbol it
superposes the step response of transmitter, trace, termination and CTLE, adds the comparator latency
against overdrive and slope, the line delay of each code from the 2 ns period run, the aperture and
offset of each latch against its trim, and the supply terms of the 125 MHz ripple. Its parameters come
from block benches that the `model` and `lane` benches run at their own corner. `model/params/` holds
the tt, ss and ff sets of one `model` bench run each, which the `logic` and `latch_offset` benches read.

Two more modes of `link_model` give the plots in `doc/`. `--bathtub` trains on one trace as above,
waits for lock on PRBS7 and then moves each latch's sampling instant alone from -200 to +200 ps in
2.5 ps steps. At every offset it counts the latch's wrong decisions, those that differ from the
thermometer bit of the symbol sent, over the same 2,000,000 symbols with a fresh noise draw for
each decision. That count keeps one corner at 2 to 5 minutes of CPU, by machine, and gives a counted
floor of 5e-7. Beyond each edge the rate levels at about a quarter, because only the symbols whose falling
edge lies there can be misread. Each side's tail is fitted by a straight line in
Q = Phi^-1(1 - rate / share), where share is the fraction of symbols of that edge's value, over the
points with 10 errors or more up to a tenth of the share, and extrapolated to 1e-12. `--training-trace`
writes the logic's codes, trims, swap and sel and the sequencer's phase, state and edges (read from
the Verilated model's internal registers) at every word clock of one calibration.

![Bathtubs of the three latches, 25 mm trace](doc/bathtub.png)

| Eye opening, 25 mm trace (link model estimate, 3 ps rms jitter, 1 mV rms noise, `make bathtub` at 1c4fead) | tt | ss | ff |
|---|---|---|---|
| Latch 1, counted to 5e-7 / extrapolated to 1e-12 | 190 / 162 ps | 185 / 158 ps | 195 / 166 ps |
| Latch 2, counted to 5e-7 / extrapolated to 1e-12 | 187.5 / 161 ps | 185 / 159 ps | 195 / 167 ps |
| Latch 3, counted to 5e-7 / extrapolated to 1e-12 | 190 / 163 ps | 185 / 158 ps | 192.5 / 166 ps |
| Fitted sigma of the tails | 5.9 to 6.6 ps | 5.9 to 6.1 ps | 5.7 to 6.4 ps |
| CPU time of the run | 126 s | 122 s | 138 s |

The fitted sigma is above the 4.2 ps that the jitter of two edges gives alone, because the latch
noise, the supply ripple and the line's spread also reach the tail. We have not separated them.

![Training trace at ss, 25 mm trace](doc/training_ss.png)

At ss on the 25 mm trace the calibration takes 2651 word clocks (`make training-trace` at 1c4fead),
the same as `cal_word_clocks_25mm` of the default run: alignment 166, trim of latches 1 to 3 with
459, 459 and 473 clocks and vernier with 174, 345 and 174, delay search 123, 137 and 123, and the
check from clock 2633 to done. The bathtub runs took 122 to 138 CPU s, against 113 to 118 s at
a6045c1 and 259 to 294 s at a8909af on a machine about 2.4 times slower.

## Running it

The project needs the `signoff` command, ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with the
stock OpenROAD-flow-scripts under `FLOW_HOME`, KLayout with its Python module, Magic, Netgen and the
SKY130 PDK under `PDK_ROOT`, as installed on the machines this
project runs on. `signoff` is the project's
sign-off: its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which is printed by CI.

On a fresh machine:

```
make test                                  # tools, link model, unit tests, logic lint and Icarus tests
make layout                                # the drawn tap slice, build/gds/tap_slice.gds
make lane CORNER=tt                        # one lane run at one corner, through signoff sim
```

`make delay`, `make lane_delay`, `make lane_range`, `make carries`, `make delay_supply`, `make latch_offset`, `make channel`, `make model-bench`,
`make logic`, `make flow-bench` and `make slice-delay` run the other benches the same way, and `make signoff` runs the
whole sign-off of the receiver. `make flow` runs the logic's OpenROAD flow alone into `build/flow`. `make layout-plot` redraws `doc/tap_slice_layout.png` from the GDS.
`make boost-step CORNER=tt` runs the lane with the boost register stepped, outside CI, and `make pin-loads`
runs the pin_loads and pad_input decks at tt into `build/pin_loads`.
`make datasheet RUN=clone RELEASE_RUN=clone` rewrites the results tables of `doc/datasheet.rst` from
a CI run on a clean clone and a release run of the same commit in another (`scripts/datasheet.py`,
which fails on any missing or unreadable figure and when the datasheet's known limits differ from
`signoff/pending`), and `make eye-plot RUN=clone` redraws `doc/lane_eye.png` from that CI run.
`make bathtub` runs `link_model --bathtub` on the three committed sets into `build/bathtub` and redraws
`doc/bathtub.png`, and `make training-trace` does the same for the ss training trace and
`doc/training_ss.png`. Both name the commit they ran from in the plot's title, marked dirty when the
tree holds changes.
`make model-params` rewrites the committed parameter sets `model/params/{tt,ss,ff}.txt` from a model
bench run at each corner, and must be run and committed after any change to a block that the model
characterises, because the lane, delay, logic and latch_offset benches read those sets and the model bench
fails `params_current` when its own characterisation no longer gives them back.

`.ci/run` installs what it needs, builds the layout, runs `make test` and then `signoff run` on every
configuration in `signoff/` at once, each with its own log. Its jobs follow the core count: on four
cores or more `tap_slice` takes one job and `lira_rx` the other cores, and on fewer `lira_rx` takes
every core, so that it never runs on one job after `tap_slice` has ended. Each command bench runs its
block decks one at a time (`LIRA_DECKS_AT_ONCE=1`; outside CI a bench runs up to three at once), the
lane's two decks always run at once, and the flow routes in one thread a core, at most four
(`LIRA_FLOW_THREADS`). The sign-off starts its jobs in the order of the rows that judge them, the
locked limits' rows first, so the lane's three corners start first and the flow after the delay,
supply, latch_offset, model, channel and logic jobs. It then prints the wall time, the CPU time of
each configuration and of the whole run, and the peak resident memory of the ngspice processes
together.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| channel | deck and post | loss of both traces at 2 GHz, the 25 mm ladder's pulse against the inverse FFT of its S21 |
| delay | command | sampling delay from the comparator input at all 128 codes (code 0, code 127, largest step, non-monotonic steps) in a spaced sweep run as two halves, and the line's offset against the 2 ns table of the committed parameter set (`table_offset_ps`, over the codes that table holds) |
| carries | command, folded deck | sampling delay at each major carry (2^k - 1 to 2^k) and at codes 0 and 127, on a short run of its own: carries that do not rise, and the code-127 delay |
| lane_delay | command | sampling delay at code 0 in the lane's own drive: the transmitter model through each trace into the receiver with every code, trim, swap and sel bit low and boost 2, symbols 0 and 3 in turn at the 2 ns period, no ripple, one deck a trace under the kit's start-up, run as the block decks are (one at a time in CI); from the rising zero crossing of outp - outn to each latch clock at vdd/2, the worst of the three latches for each trace and history, the comparator's and the line's share, and the worst of all (`code0_ns`, row `delay_range_low_lane`) |
| lane_range | command | sampling delay range at the 2 ns period in the lane's own drive: the transmitter model sends PRBS7 through each trace into the receiver with boost 2, no ripple, one deck a trace under the kit's start-up, run as lane_delay's; the three latches hold codes 84, 92 and 100, then 108, 116 and 124, for 15 symbols each, the first 3 dropped; for each code the smallest and largest sampling delay from the rising zero crossing of outp - outn to its latch clock at vdd/2 and the symbols without a latch clock, and for each trace the largest delay that a code gives to every timed symbol; the smaller of the two traces is `range_ns` (row `delay_range_high_lane`) |
| delay_supply | command, folded deck | supply sensitivity at the code nearest 1.25 ns, the larger of a +-20 mV step and a 40 mVpp 125 MHz ripple at eight phases, in one transient, with the latch inputs' common mode from the CTLE's own load |
| latch_offset | deck and post, 16 mismatch samples | the latch's offset on transistors at the lane's 2 ns period in 19 decisions: a sign search for the pair of trims n and n+1 around the null in the logic's own order, two decisions at each trim from n-1 to n+3, and two at trims -15 and 15; then the logic's own trim search on that table through `trim_residual`, and the residual in time |
| model | command | characterises the blocks, counts the numbers of the committed parameter set of its corner that its characterisation does not give back (`params_changed`), trains the logic on the link model on both traces, and runs a million PRBS7 bits on each |
| lane | command | training on the committed parameter set of its corner, then the transistor lane with the codes and trims found, as two decks of 84 symbols run at once, each measuring its half of one PRBS7 sequence of 160 symbols after 8 settling symbols of its own, the bits, errors and margins taken over the joined halves, and the model replayed on the same symbols; beside the receiver's energy, that of each block through a 0 V sense source of its own (`energy_pj_per_bit_<block>`, the bias with the reference current) and their sum (`energy_pj_per_bit_blocks`), and the vtt source's mean current and power (`vtt_current_ua`, `vtt_power_uw`, positive while vtt delivers) |
| logic | command, no corners | the logic bench's 16 cases on each of the tt, ss and ff parameter sets (failures in all and on each set), and the Icarus reset test |
| flow | command, no corners | the logic through the stock OpenROAD flow (`flow/run_flow.sh`) in `LIRA_FLOW_THREADS` threads: setup and hold slack at the slow and fast corners, each alone, the derate the timer holds, detailed-routing violations, antenna nets and pins after the last repair, slew, capacitance and fanout violations, `check_setup` warnings, cell counts and areas, the flow's wall and CPU time, and on the routed netlist with each corner's SDF the Icarus reset test and the training case compared with the RTL run |
| pin_loads (`benches/pin_loads.toml`, outside CI) | deck | the receiver with the extracted slice, idle: the charge that each control pin of latch 1 (code, trim, swap), sel1, sel0, boost1 and boost0 draws over a 0 to vdd edge, over vdd (`<pin>_load_ff`), and iref's level at 20 uA |
| pad_input (`benches/pin_loads.toml`, outside CI) | deck | the pad's capacitance beside the termination, from an AC run at 2 GHz with the pad at vtt |
| pin_loads, pad_input (`benches/pin_loads.toml`, outside CI) | deck | the charge that a full swing draws from each control pin of latch 1 and the boost pins, divided by vdd, and iref's level, at tt; the pad's capacitance beside the termination from an AC run at 2 GHz |
| slice_delay (`signoff/tap_slice.toml`) | command, folded deck | the drawn slice alone, launched by the comparator's output inverter, with 5 fF on t: delay from launch to dly at all 128 codes, largest step and non-monotonic steps |

The command benches fold the extracted slice's parallel fingers into one device with m and join the
line's load units a code bit at a time (`build/bin/fold_netlist`, never under mismatch). The lane,
model and delay benches run ngspice with `skywaterpdk` set. The folded decks (`benches/folded_deck.py`)
are deck benches' decks run on the folded netlist under the sign-off's own ngspice start-up
(`ngbehavior=hsa`), so they differ from the deck bench only by the fold. Every deck that holds a slice
starts its launch catcher idle with `.ic`. `doc/design_failures.rst`, section "Sign-off cost", gives
the reasons and the checks behind each.

Four planted faults come with the parts they test: `swapped_code_bits` (two code bits' loads swapped
in the schematic, from which `make layout` redraws the slice, caught by `carries_monotonic`),
`tap_bias_units` (the bias's fixed tap units typed as 16 in place of 6, caught by `carries_range_high`
because every line runs on about three times its current), `narrow_edge_sum` (the centring sum cut to
11 bits, caught by `logic_bench_tt`) and `layout_track_clearance` in `signoff/tap_slice.toml` (the
layout script's track packing with the sign of its clearance turned, so two nets share a track,
caught by LVS). `logic_bench_tt`, `carries_monotonic` and `carries_range_high` are rows of the
project's own configuration. The first is the logic bench's failures on the tt parameter set, which
the clean logic has passed on every parameter set so far, while `logic_bench` itself missed on earlier
ss and ff sets. The other two hold the major carries and code 127 on
the carries bench, so that the circuit faults rerun a bench of about a minute and not the delay or
model bench.

The measurements (`src/`) are C++ with unit tests under `tests/unit/`. Design failures met on the way
are in `doc/design_failures.rst`, the crossed corners in `doc/crossed_corners.rst`, and the review of
the plan in `doc/design_review.rst`.

## CI time

The whole `.ci/run` of commit 1c4fead on a clean clone, with an empty HOME and 8 cores, exited 0. It
printed 17.9 minutes of wall time, 105.7 CPU minutes in all (user and system, build and tests
included) and a peak of 8.65 GiB for the ngspice processes together, against 30 minutes, 170 CPU
minutes and 12 GiB. `lira_rx` spent 98.4 CPU minutes in 948 s (36 s of it faults) and ended
`SIGNOFF OPEN`, and `tap_slice` spent 4.2 CPU minutes in 385 s and ended `SIGNOFF PASS`. The run of
c462ef3 took 29.6 minutes, 147.4 CPU minutes and 10.96 GiB on a machine that ran every deck about 2.4
times slower than the one of 77cc4ab (12.6 minutes, 56.5 CPU minutes and 8.49 GiB); this machine ran
the lane's two decks in 632 to 722 CPU s, between those two. The run of 7944a5e on a clean clone
pinned to 2 cores (`taskset -c 0,1`) took 49.2 minutes, 77.2 CPU minutes and 4.29 GiB, with the flow
in one thread; `.ci/run` now gives the flow one thread a core up to four, which was not run on 2
cores.

The wall time is set by one path. The build and the unit tests took 2.0 minutes. The sign-off then
starts its jobs in the order of the rows that judge them, the locked limits' rows first, so the three
lanes start at once with the delay sweeps, and the flow started 3.9 minutes into the sign-off. The
lanes ended 8.1 to 8.7 minutes in, `lane_range` 14.3 minutes in, and the flow, the last job of the
spec check, 15.2 minutes in. The three faults then took 36 s, because each reruns a short bench
(carries, or the logic bench after a model build).

| Part | CPU each (1c4fead) | Wall each | Runs | Cap each (plan) |
|---|---|---|---|---|
| lane, two decks of 84 symbols at once | 632 to 722 s | 8.1 to 8.7 min | 3 | 19.5 min |
| model, characterisation | 91 to 106 s | | 3 | 6 min with training |
| model, training and a million bits a trace | 24 to 26 s | | 3 | |
| delay, spaced sweep halves | 75 to 82 s | | 3 | 2.5 min |
| delay_supply | 29 to 38 s | | 3 | 1.1 min |
| lane_delay, one deck at a time | 183 to 187 s | | 3 | |
| lane_range, one deck at a time | 303 to 321 s | 5.4 to 5.6 min | 3 | |
| carries | 11 s | | 3, and 6 more for the two circuit faults | 0.5 min |
| latch_offset, one mismatch sample | | 15 to 26 s | 16 | 0.45 min |
| flow bench, the flow in 4 threads and the gate-level tests | 1296 s (flow 1234 s) | 11.3 min (flow 10.3) | 1 | 15 min |
| slice_delay (`tap_slice`) | 70 to 93 s | | 3 | 8 min for the whole configuration |

The flow bench misses its cap (`ci/flow_cpu` in `signoff/pending`), and the flow, not the lane, ends
last, because of the order in which the sign-off starts its jobs (`ci/flow_ends_last`). The lane runs at the 10 ps step cap, and three quarters of its
time is device evaluation: over 60 ns at tt the deserialiser and word divider took 40 % of it and the
thermo decoder 10 %. CPU time on these machines differs by more than a factor of two between runs of
the same deck: the lane's two decks took 701 to 753 CPU s in the run of 7944a5e, 404 to 447 s in that
of 77cc4ab, 1000 to 1092 s in that of c462ef3 and 632 to 722 s in this one. Earlier runs took 44
minutes and 142.0 CPU minutes
(1e62e83, the flow in one thread), 20 minutes and 99.0 CPU minutes (50cd4fb, without the flow), and
242.8 and about 380 CPU minutes (30cc71e and e21cc26).
