# lira-edge

lira-edge is a PLL-free receiver slice for single-ended die-to-die lanes in SKY130 at 1.8 V. It receives
2-bit pulse-width-modulated symbols on a 500 MHz carrier (1 Gb/s) and delivers an 8-bit word at 125 MHz.
Every symbol starts with a rising edge, and its value is the position of its falling edge. The falling
edge is timed against the symbol's own rising edge, so no clock is forwarded and no PLL or DLL is needed.
The technique follows "Self Referenced Edge Detection for CMOS PWM Transceiver" (K. Mounika,
P. Chiranjeevi), sections II and III.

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

The figures below come from the whole CI run on a clean clone (`signoff run signoff/lira_rx.toml`,
commit c7526ee), all on the schematic, because no layout exists yet. The lane carries 160 PRBS7 symbols
(320 bits) through the 25 mm trace with 40 mVpp of 125 MHz ripple on vdd, using the codes and trims that
the logic found on the link model at the same corner. It runs as two segments of 76 measured symbols,
each after 8 settling symbols, and compares 272 to 288 bits. A transistor run this short proves no low
error rate, and ngspice's devices are noiseless in transient. The model's rates are estimates over a
million bits a trace, with 3 ps rms of edge jitter on every transmitter edge and 1 mV rms of noise at
every latch decision.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors (lane, transistors) | 0 | 0 | 0 | 0 |
| Bits compared (lane) | 272 | 288 | 288 | 254 or more |
| Timing margin, worst latch (lane) | 97.5 ps | 92.5 ps | 107.2 ps | 50 ps or more |
| Model margin on the same symbols and codes (lane, model replay) | 110.7 ps | 109.0 ps | 117.5 ps | |
| Model against transistors (lane) | 13.6 % | 17.8 % | 9.5 % | 20 % or less |
| Receiver energy (lane, vdd and iref) | 11.6 pJ/bit | 10.3 pJ/bit | 12.7 pJ/bit | 20 pJ/bit at tt |
| Codes, latches 1 to 3 (training on the model) | 36, 57, 76 | 25, 44, 62 | 50, 72, 91 | |
| Shift-register capture setup / hold (lane) | 418 / 1075 ps | 277 / 1214 ps | 504 / 991 ps | |
| Calibration, 8 mm / 25 mm (model) | 2524 / 2688 | 2694 / 2673 | 2802 / 2518 | 4096 word clocks |
| PRBS7 bit errors, 8 mm / 25 mm (model, 10^6 bits each) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Model margin after training, 25 mm (model) | 110.5 ps | 108.9 ps | 117.5 ps | |
| Sampling delay at code 0 (delay) | 0.407 ns | 0.484 ns | 0.332 ns | 0.6 ns or less |
| Sampling delay at code 127 (delay) | 1.777 ns | 2.042 ns | 1.521 ns | 1.4 ns or more |
| Largest delay step (delay) | 13.9 ps | 15.3 ps | 12.3 ps | 20 ps or less |
| Non-monotonic steps (delay) | 0 | 0 | 0 | 0 |
| 2 ns run against the spaced sweep, offset / spread (delay) | +47.2 / 2.3 ps | +32.7 / 36.1 ps | +65.9 / 2.7 ps | |
| Supply sensitivity, worst of step and ripple (delay_supply) | 0.61 ps/mV | 0.68 ps/mV | 0.54 ps/mV | 0.5 ps/mV or less |
| Static supply sensitivity (delay_supply) | -0.32 ps/mV | -0.48 ps/mV | -0.13 ps/mV | |
| Latch residual after trim, worst of 16 mismatch samples (latch_offset) | 1.75 ps | | | 15 ps or less |
| Comparator latency at 50 mV (model characterisation) | 195 ps | 232 ps | 154 ps | |
| Latch aperture at trim 0 (model characterisation) | 8.1 ps | 30.8 ps | 0.7 ps | |
| Trace loss at 2 GHz, 8 mm / 25 mm (channel, tt only) | 2.10 / 6.15 dB | | | 2.0 to 2.2 / 6.0 to 6.3 dB |
| 25 mm pulse against IFFT of S21 (channel) | 0.0035 % | | | 5 % or less |
| Logic bench cases failed, all sets / tt set (logic, no corner) | 1 of 48 / 0 of 16 | | | 0 |
| Unknown outputs after reset (logic, Icarus) | 0 | | | 0 |

The sign-off runs the mismatch samples at tt alone. The delay bench's spread at ss comes from code 88,
where the line is not reset within the 2 ns period. The model's line table ends before it, at code 80,
and training at ss uses codes up to 62.

The slice trains itself on the model and carries PRBS7 without error at every corner on transistors,
with 92 ps of margin or more, and the model's margin lies within 18 % of the transistors'. The line
table the model takes now comes from a 2 ns run with the receiver's loads on launch and dly, crossed at
vdd/2, as the lane is measured. The supply sensitivity is over its row because the bias compensation
lags a 125 MHz ripple. The logic bench fails one noise-free ff case, where the trim vernier stops one
step past the null. These rows and every other open item stand in `signoff/pending` with their
reasons.

![Eye at the latch inputs, ss](doc/lane_eye_ss.png)

The eye above is outp - outn at the latch inputs from the ss lane of the CI run at 8d624d7, whose
lane figures the run of the table repeated exactly (schematic, both segments, 152 measured symbols), folded on each symbol's own rising crossing, with the
mean sampling instant of each latch (latch clock plus the aperture at trim 0). Each instant sits near
the middle of its two neighbouring falling edges. It is drawn by `scripts/plot_eye.py` from that run's
two `lane_wave.txt` files. `doc/channel_loss.png` shows the loss of both traces, drawn by
`scripts/plot_channel.py` from a channel bench run. Both scripts need Debian's `python3-matplotlib` and
run with `/usr/bin/python3`; CI does not redraw the plots.

## Blocks

Each block is one hand-written SPICE subcircuit under `circuits/`, built from the kit's devices
(sky130_fd_pr) with junction areas on every transistor and estimated wire loads on long nets.
`circuits/lira_rx.spice` joins them and is never listed to sign-off by itself.

| Block | Ports | Function |
|---|---|---|
| rx_term | pad vtt vss | 50 ohm poly termination to vtt, MIM decoupling on vtt |
| ctle | pad vtt outp outn boost1 boost0 ibias vdd vss | source-degenerated pair, pad against vtt, 0 to 6 dB of boost near 2 GHz |
| ct_comparator | inp inn launch ibias vdd vss | two gain stages, hysteresis, CMOS replica of the PWM waveform |
| tap_slice | launch inp inn code6..code0 trim4..trim0 swap dly t ibias vdd vss | launch catcher and two starved nodes with 2 um MIM loads, reset from its own output; StrongARM latch with signed varactor trim and input swap; NOR SR latch |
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

The link model (`model/`) is a bit-by-bit C++ simulator around the Verilated logic. For each symbol it
superposes the step response of transmitter, trace, termination and CTLE, adds the comparator latency
against overdrive and slope, the line delay of each code from the 2 ns period run, the aperture and
offset of each latch against its trim, and the supply terms of the 125 MHz ripple. Its parameters come
from block benches that the `model` and `lane` benches run at their own corner. `model/params/` holds
the tt, ss and ff sets of one `model` bench run each, which the `logic` and `latch_offset` benches read.

## Running it

The project needs the `signoff` command, ngspice, Verilator, Icarus Verilog, Yosys and the SKY130 PDK
under `PDK_ROOT`, as installed on the machines this project runs on. `signoff` is the project's
sign-off: its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which is printed by CI.

On a fresh machine:

```
make test                                  # tools, link model, unit tests, logic lint and Icarus tests
make lane CORNER=tt                        # one lane run at one corner, through signoff sim
```

`make delay`, `make delay_supply`, `make latch_offset`, `make channel`, `make model-bench` and
`make logic` run the other benches the same way, and `make signoff` runs the whole sign-off.
`make boost-step CORNER=tt` runs the lane with the boost register stepped, outside CI. `.ci/run`
installs what it needs, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| channel | deck and post | loss of both traces at 2 GHz, the 25 mm ladder's pulse against the inverse FFT of its S21 |
| delay | command | sampling delay from the comparator input at all 128 codes (code 0, code 127, largest step, non-monotonic steps), and the 2 ns period run with its offset and spread; the spaced sweep and the 2 ns run are two decks run at once |
| delay_supply | deck and post | supply sensitivity at the code nearest 1.25 ns, the larger of a +-20 mV step and a 40 mVpp 125 MHz ripple at four phases |
| latch_offset | deck and post, 16 mismatch samples | the latch's offset at every trim on transistors, then the logic's own trim search on it through `trim_residual`, and the residual in time |
| model | command | characterises the blocks, trains the logic on the link model on both traces, and runs a million PRBS7 bits on each |
| lane | command | the model bench's characterisation and training, then the transistor lane with the codes and trims found, run as two segments of 76 measured symbols at once, and the model replayed on the same symbols |
| logic | command, no corners | the logic bench's 16 cases on each of the tt, ss and ff parameter sets (failures in all and on each set), and the Icarus reset test |

Three planted faults come with the parts they test: `swapped_code_bits` (two code bits' loads swapped,
caught by `delay_monotonic`), `tap_bias_units` (the bias's fixed tap units typed as 16 in place of 6,
caught by `model_bits` because training fails) and `narrow_edge_sum` (the centring sum cut to 11 bits,
caught by `logic_bench_tt`, where it failed 14 of the 16 cases). The sign-off caught all three in CI.
`logic_bench_tt` is a row of the project's own configuration, the logic bench's failures on the tt
parameter set, because `logic_bench` itself misses on the clean design.

The measurements (`src/`) are C++ with unit tests under `tests/unit/`. Design failures met on the way
are in `doc/design_failures.rst`, the crossed corners in `doc/crossed_corners.rst`, and the review of
the plan in `doc/design_review.rst`.

## CI time

We ran the whole `.ci/run` four times on a clean clone of this design's last four states, on 8 cores:
28.4 minutes (1706 s, commit 8d624d7), 30.6 minutes (1833 s, e4f6609), 32.8 minutes (1965 s,
c7526ee) and 28.9 minutes (1733 s, 3ee04bc, spec check 1301 s, faults 279 s). The first two differ only in documents and time-outs. In the third, each bench spent about
30 % more CPU time on the same work than in the first, so the machine itself ran slower. The
30-minute aim is therefore met in two of the four runs, the last included. In the third run building and the unit and
logic tests took about 2 minutes, the spec check 1421 s and the three planted faults 385 s (569 s in
the first run, before the delay bench ran its two decks at once). The wall time of each bench in the
third run, with every other job running:

| Bench | Wall time | Time-out |
|---|---|---|
| lane, each corner | 1352 to 1421 s | 80 minutes |
| delay, each corner | 465 to 485 s | 20 minutes |
| model, each corner | 381 to 402 s | 30 minutes |
| delay_supply, each corner | 227 to 356 s | 12 minutes |
| latch_offset, each of 16 samples | 94 to 243 s | 10 minutes |
| logic | 71 s | 10 minutes |
| channel | 43 s | the sign-off's own |

The lane bench spent 30.6 to 33.2 CPU minutes a corner in that run (23.8 to 24.8 in the first): 500 to
571 s on its five block decks, run at once, and 1336 to 1423 s on the two transistor segments, run at
once. The faults rerun the delay bench and the model bench at every corner and the logic bench once.
