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
                                     vtt ------+   outp/outn ----------------+   (delay line, swap,                         |
                                                   (latch inputs)                 StrongARM, SR latch)                     |
                                     launch -- deserialiser (1:4, load from word_divider) -- word[7:0] -- logic
                                            +- word_divider (/4) -- clk_word -- logic
```

## Results

All figures below come from one whole CI run (`.ci/run` on a clean clone, `signoff run
signoff/lira_rx.toml`), on the schematic: no layout exists yet. The lane carries 152 PRBS7 symbols
(304 bits) through the 25 mm trace with 40 mVpp of 125 MHz ripple on vdd, and compares 272 to 280 bits
after settling. A transistor run this short proves no low error rate, and ngspice's devices are
noiseless in transient.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors (lane) | 0 | 32 | 4 | 0 |
| Bits compared (lane) | 280 | 272 | 280 | 254 or more |
| Timing margin, worst latch (lane) | 80.6 ps | 40.1 ps | 11.0 ps | 50 ps or more |
| Receiver energy (lane, vdd and iref) | 7.06 pJ/bit | 6.08 pJ/bit | 8.08 pJ/bit | 20 pJ/bit at tt |
| Sampling delay at code 0 (delay) | 0.699 ns | 0.871 ns | 0.576 ns | 0.6 ns or less |
| Sampling delay at code 127 (delay) | 2.141 ns | 2.968 ns | 1.601 ns | 1.4 ns or more |
| Largest delay step (delay) | 14.4 ps | 18.7 ps | 9.7 ps | 20 ps or less |
| Non-monotonic steps (delay) | 0 | 0 | 0 | 0 |
| Latch aperture (lane characterisation) | 63.0 ps | 92.7 ps | 37.8 ps | |
| Codes found for latches 1, 2, 3 (lane characterisation) | 0, 24, 47 | 0, 3, 19 | 21, 54, 84 | |
| Shift-register capture setup / hold (lane) | 495 / 1096 ps | 335 / 1425 ps | 600 / 981 ps | |
| Trace loss at 2 GHz, 8 mm / 25 mm (channel, tt only) | 2.10 / 6.15 dB | | | 2.0 to 2.2 / 6.0 to 6.3 dB |
| 25 mm pulse against IFFT of S21 (channel) | 0.0035 % | | | 5 % or less |

The lane's codes come from its own delay characterisation at the same corner, because the training
logic and the link model are not built yet. The lane meets its rows at tt. At ss the delay line cannot
reach down to the first tap, and at ff one latch keeps too little margin, so those corners and every
other unmet row stand in `signoff/pending` with their reasons.

![Eye at the latch inputs, tt](doc/lane_eye_tt.png)

The eye above is outp - outn at the latch inputs from the tt lane run of that CI run (schematic), folded on each
symbol's own rising crossing, with the three sampling instants (latch clock plus aperture). It is drawn
by `scripts/plot_eye.py` from that run's `lane_wave.txt`. `doc/channel_loss.png` shows the loss of both
traces, drawn by `scripts/plot_channel.py` from a channel bench run. Both scripts need Debian's
`python3-matplotlib` and run with `/usr/bin/python3`; CI does not redraw the plots.

## Blocks

Each block is one hand-written SPICE subcircuit under `circuits/`, built from the kit's devices
(sky130_fd_pr) with junction areas on every transistor and estimated wire loads on long nets.
`circuits/lira_rx.spice` joins them and is never listed to sign-off by itself.

| Block | Ports | Function |
|---|---|---|
| rx_term | pad vtt vss | 50 ohm poly termination to vtt, MIM decoupling on vtt |
| ctle | pad vtt outp outn boost1 boost0 ibias vdd vss | source-degenerated pair, pad against vtt, 0 to 6 dB of boost near 2 GHz |
| ct_comparator | inp inn launch ibias vdd vss | two gain stages, hysteresis, CMOS replica of the PWM waveform |
| tap_slice | launch inp inn code6..code0 trim4..trim0 swap dly t ibias vdd vss | starved delay line with switched loads, StrongARM latch with trim and swap, SR latch |
| thermo_decoder | t1 t2 t3 sel1 sel0 sym1 sym0 vdd vss | ones count, or one latch alone for training |
| deserialiser | sym1 sym0 launch load word7..word0 vdd vss | 4-symbol shift register and word register on launch |
| word_divider | launch load clk_word vdd vss | self-starting Johnson counter, load decode |
| bias | iref vdd vss ibias_ctle ibias_comp ibias_tap1..3 | mirrors the 20 uA bench reference |

The package traces (`channel/`) are RLGC ladders with skin-effect and dielectric branches and 200 fF of pad
capacitance at each end. They and the transmitter, a PWL source written by `build/bin/tx_pwl`, are bench
models and not part of the IP. No compliance with any standard is claimed for them.

## Running it

The project needs the `signoff` command, ngspice and the SKY130 PDK under `PDK_ROOT`, as installed on the
machines this project runs on. `signoff` is the project's sign-off: its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is printed by CI.

On a fresh machine:

```
make test                                  # builds the measurement tools and runs their unit tests
make lane CORNER=tt                        # one lane run at one corner, through signoff sim
```

`make delay` and `make channel` run the other benches the same way, and `make signoff` runs the whole
sign-off. `.ci/run` installs what it needs, runs `make test` and then `signoff run` on every configuration
in `signoff/`.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| channel | deck and post | loss of both traces at 2 GHz, the 25 mm ladder's pulse against the inverse FFT of its S21 |
| delay | deck and post | sampling delay from the comparator input at all 128 codes: code 0, code 127, largest step, non-monotonic steps |
| lane | command | characterises the delay line, picks the codes, runs PRBS7 through the 25 mm trace with 40 mVpp of 125 MHz ripple on vdd, and compares the words with the bits sent |

The measurements (`src/`) are C++ with unit tests under `tests/unit/`. Design failures met on the way
are in `doc/design_failures.rst`, and the review of the plan in `doc/design_review.rst`.

## CI time

The whole `.ci/run` took 20 minutes on 8 cores on a clean clone. `signoff run` took 1171 s of it: the
spec check (channel, delay and lane benches at every corner, run in parallel) 789 s, with the lane the
longest at about 13 minutes a corner, and the planted fault (the delay bench again at three corners)
382 s. Building the tools and the unit tests take under a minute.
