lira-edge receiver slice
========================

lira-edge is a PLL-free receiver slice for one single-ended die-to-die lane in SKY130 at 1.8 V. It
receives 2-bit pulse-width-modulated symbols on a 500 MHz carrier (1 Gb/s) and delivers an 8-bit word
at 125 MHz with its own word clock. Each symbol starts with a rising edge, and its value is the
position of its falling edge (0.625, 0.875, 1.125 or 1.375 ns into the 2 ns period). The rising edge
launches three delay lines, and each delayed edge clocks a StrongARM latch that asks whether the input
is still high, so the falling edge is timed against the symbol's own rising edge. No clock is
forwarded, and the slice has no PLL or DLL. The logic trains the delay codes and the latch offsets
itself on a known pattern, then checks PRBS7.

The slice is delivered as hand-written SPICE (``circuits/``), one drawn tap slice
(``layout/tap_slice.py``), synthesisable SystemVerilog (``rtl/``) and a C++ link model (``model/``).
Its figures come from the CI runs named in each table. A figure marked "model" is an estimate of the
link model with the jitter and noise it states. "Extracted slice" means the three tap slices are the
drawn slice's capacitance-only extraction and every other block is its schematic with junction areas
and estimated wire loads. "Schematic" means no block is extracted.

Block diagram
-------------

::

   TX model -- trace 8/25 mm -- pad --+-- rx_term (50 ohm to vtt, 12 pF vtt decoupling)
   (50 ohm)   200 fF each end         +-- ctle --+-- ct_comparator -- launch
                                  vtt ----------+   outp, outn (latch inputs)

   launch, outp, outn -- tap_slice x3 -- t1 t2 t3 -- thermo_decoder -- sym1 sym0
   sym1 sym0, launch  -- deserialiser (1:4) -- word[7:0] ---------+
   launch             -- word_divider (/4) -- load, clk_word -----+-- lira_rx_logic
   iref -- bias -- bias currents of ctle, comparator and slices   |   (training, PRBS7 check,
   code, trim, swap, sel, boost <---------------------------------+    host registers)

The transmitter model and the two traces are bench models and not part of the IP.

Features
--------

- 1 Gb/s per lane, 2 bits a symbol, no forwarded clock, no PLL or DLL
- one CTLE stage with four boost settings, a continuous-time comparator against vtt
- three current-starved delay lines with 7-bit codes and three StrongARM timing latches with 5-bit
  signed offset trim
- self-training of delay codes and latch trims on a 5-symbol pattern, within 4096 word clocks
- PRBS7 checker, error count, lock and loss-of-signal status on a host register port
- one tap slice drawn in the kit's rules, DRC and LVS clean in the CI run of 1c4fead

Pins
----

The analog part is the subcircuit ``lira_rx`` (``circuits/lira_rx.spice``). The logic is
``lira_rx_logic`` (``rtl/lira_rx_logic.sv``), which connects to it bit for bit.

.. list-table:: Pins of lira_rx
   :header-rows: 1
   :widths: 18 8 34 40

   * - Pin
     - Type
     - Level
     - Load or drive (as the benches apply it)
   * - pad
     - input
     - vtt ± 200 mV at a matched pad, 400 mVpp from the transmitter model
     - 50 ohm to vtt (kit poly resistor) and 121 fF beside it at 2 GHz
   * - vtt
     - reference
     - vdd / 2, a supply of its own without ripple
     - the termination's return, see below
   * - iref
     - bias input
     - 0.872 V at 20 µA
     - 20 µA sourced into the pin
   * - code1_6 .. code3_0
     - input
     - CMOS, 0 and vdd, static between changes
     - code6 to code0: 130, 77, 47, 39, 40, 39 and 3.4 fF
   * - trim1_4 .. trim3_0
     - input
     - CMOS, trim[4] is the sign
     - trim4 to trim0: 41, 6.7, 5.6, 5.1 and 4.8 fF
   * - swap1 .. swap3, sel1, sel0
     - input
     - CMOS
     - swap 46 fF, sel1 6.4 fF, sel0 7.4 fF
   * - boost1, boost0
     - input
     - CMOS, static, reaches the boost switches through high-value poly resistors
     - boost1 42 fF, boost0 30 fF
   * - word7 .. word0
     - output
     - CMOS, changes about 3.85 ns after a rising edge of clk_word and holds until 3.85 ns after the next
     - drives 5 fF in the lane bench
   * - clk_word
     - output
     - CMOS, 125 MHz, from the word divider
     - drives 5 fF in the lane bench
   * - vdd, vss
     - supply
     - 1.8 V ± 5 %
     - see the energy tables
   * - outp, outn, launch, dly1 .. dly3, t1 .. t3, sym1, sym0, load
     - observation
     - internal nodes brought out for the benches
     - leave open

The loads are the charge that a full swing draws from the pin, divided by vdd, and the pad's is the
susceptance of an AC run at 2 GHz with the pad at vtt, both at tt on the extracted slice (``make
pin-loads`` at commit 77cc4ab, outside CI). Latches 2 and 3 are the same drawn slice as latch 1, so their pins
load the same. code3 to code1 each read about 39 fF rather than in their binary ratio; code1 couples
to its own inverted net by about 10 fF in the drawn slice, and the rest was not traced. The wiring
from the logic to the slices is not included.

.. list-table:: Pins of lira_rx_logic
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Type
     - Function
   * - clk_word
     - input
     - 125 MHz from the slice; runs the sequencer and the PRBS7 checker
   * - clk_host
     - input
     - the host's clock (100 MHz in the benches); runs the registers
   * - rst_n
     - input
     - asserted low asynchronously, released synchronously in each clock domain
   * - word[7:0]
     - input
     - first symbol in word[7:6], sampled on the rising edge of clk_word
   * - code1..3[6:0], trim1..3[4:0], swap[2:0], sel[1:0], boost[1:0]
     - output
     - the slice's controls, changed on clk_word
   * - host_write, host_addr[3:0], host_wdata[15:0], host_rdata[15:0]
     - host port
     - register writes on clk_host, combinational reads of the host-domain registers

Supplies and references
-----------------------

- **vdd** is 1.8 V ± 5 %. Every block runs from it, and the lane bench puts 40 mVpp of 125 MHz
  ripple on it from an ideal source.
- **vtt** is the termination return and the CTLE's reference. It must sit at half of vdd, be
  decoupled off the slice as well as on it (12.4 pF MIM in ``rx_term``), and carry no ripple. It
  sources and sinks the transmitter's termination current, up to about 3.4 mA either way in a
  lane run at tt (``signoff sim`` outside CI at commit 9c15b6b, extracted slice), and its mean
  follows the data's duty (the energy table gives it for each corner's lane run). In the
  benches it is an ideal source at the same level as the transmitter model's own vtt, which is design
  review finding R56.
- **iref** takes a 20 µA reference current from a source referred to vdd. The bias mirrors it to the
  CTLE, the comparator and the three slices, and scales the slices' current with vdd so that the
  line delay holds. The reference's power is counted in the energy figures.

Registers
---------

.. list-table:: Host registers (16 bits, on clk_host)
   :header-rows: 1
   :widths: 10 16 74

   * - Address
     - Register
     - Fields
   * - 0
     - CONTROL
     - write: bit 0 start, bits 2:1 boost (taken only while idle, clears done), bit 3 override
   * - 1
     - STATUS
     - bit 0 busy, 1 done, 2 fail, 3 lock, 4 loss of signal, 5 E0 extrapolated, bits 11:8 failing
       phase (1 alignment, 2 to 4 trim, 5 to 7 delay search, 8 check, 9 to 11 trim vernier of
       latches 1 to 3)
   * - 2 to 4
     - LATCH1 to LATCH3
     - bits 6:0 code, bits 12:8 trim (bit 12 the sign); written while override is set
   * - 5
     - ERRORS
     - PRBS7 error count, saturating
   * - 6
     - CAL_CLOCKS
     - word clocks from start to done or fail
   * - 7
     - PHASE
     - phase of the training pattern that was found
   * - 8 to 11
     - EDGE0 to EDGE3
     - edges in codes, 7.4 fixed point, EDGE0 signed

A calibration's results (codes, trims, CAL_CLOCKS, PHASE, the edges and STATUS's done, fail, E0 and
failing phase) reach the host once, when the calibration ends, and busy clears after they have
arrived. During a calibration these registers read the results of the one before. ERRORS crosses by
its own handshake. While clk_word is stopped every register keeps the last value that crossed, and
STATUS shows loss of signal.

Training
--------

The transmitter sends the symbols 0, 1, 2, 3, 3 over and over. The logic then works in phases, each
with its own time-out of about 1000 word clocks:

1. **Alignment.** With one latch alone on the decoder (sel), the code rises until the symbols fall in
   order, which gives the pattern's phase, and the four edges E0 to E3 are found in codes, each
   interpolated to a sixteenth of a code.
2. **Offset trim**, each latch in turn. At the code of its own edge the latch reads the pattern with
   its input swapped and unswapped, and the trim is searched until the two edge codes coincide, then
   refined by comparing the swapped and unswapped counts at each trial trim.
3. **Delay search**, each latch in turn. The code is set midway between its two neighbouring edges,
   measured after trim.
4. **Check.** 16 words in normal mode must decode as the pattern at the phase found.

One word is dropped after every change of a control, because the symbol in flight was launched with
the old setting. A failed phase sets fail, names itself in STATUS bits 11:8 and leaves the codes at
their reset values. The time from start to done is in the model table below (calibration, 8 mm and
25 mm), and the training trace shows the codes and trims over a calibration at ss.

Host sequence from reset to PRBS7
---------------------------------

1. Have the transmitter send the training pattern, so that the slice's word divider runs clk_word.
2. Run clk_host, hold rst_n low for a few host clocks, and release it.
3. Write CONTROL with the boost setting and start clear, then again with start set.
4. Poll STATUS until done or fail. The specification allows 4096 word clocks (33 µs), and the
   model's calibrations took 2469 to 2839 in the CI run of 1c4fead. On fail, read the failing phase
   and start again, or stop.
5. On done, tell the transmitter, out of band, to switch to PRBS7 (or data).
6. Poll STATUS until lock. Read ERRORS at lock and later: before lock the checker counts every run of
   seven zeros, and the seam between the pattern and PRBS7 can hold one.
7. A change of boost needs a new calibration, since a boost write clears done. Loss of signal in
   STATUS means clk_word has stopped, and it clears lock.
8. The codes and trims hold only near the temperature and supply at which they were found. Calibrate
   again after the die temperature or vdd has moved. Codes trained at 27 °C and 1.8 V and held at
   105 °C and 1.71 V put latch 3's clock on a falling edge over the 25 mm trace (tt devices, lane
   bench in ``signoff sim`` outside CI, extracted slice of c462ef3, before the launch catcher's reset
   edge was widened: -3.8 ps of margin by the 27 °C aperture table, no error in 288 bits).

Boost settings
--------------

The CTLE is one source-degenerated stage with three thermometer boost steps. Boost 2 is the setting of every
data run in this project, on both traces and at every corner, in the model and in the transistor
lane. It gave the cleanest crossings over the 25 mm trace at ss. The other codes have been run in AC
and in the boost-step transistor run only.

.. list-table:: Boost codes
   :header-rows: 1
   :widths: 10 50 40

   * - Boost
     - Peaking at 2 GHz (schematic, ``ctle_ac`` at the crossed corners, doc/crossed_corners.rst)
     - Use
   * - 0
     - -0.4 to 0.8 dB
     - not run with data
   * - 1
     - 1.6 to 2.9 dB
     - not run with data
   * - 2
     - 3.3 to 4.7 dB
     - 8 mm (2.1 dB) and 25 mm (6.15 dB at 2 GHz) traces, every run
   * - 3
     - 5.2 to 6.9 dB
     - not run with data

The boost-step run (``make boost-step``, 80 symbols at tt outside CI, boost 2 to 3 to 0 to 1 to 2 with
the codes held) gave a launch edge for each of the 80 symbols. No model run steps the boost
(``model/boost_step`` in the known limits).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range, and what the sign-off ran
   * - Supply vdd
     - 1.8 V ± 5 %; run at 1.71, 1.80 and 1.89 V
   * - Temperature
     - -40 to 105 °C; run at 27 °C (tt), 105 °C (ss) and -40 °C (ff)
   * - Process
     - the kit's tt, ss and ff devices, with high resistance and capacitance at ss and low at ff
   * - vtt, iref
     - vdd / 2, 20 µA
   * - Channel
     - the project's own RLGC ladders of 8 mm (2.10 dB) and 25 mm (6.15 dB) at 2 GHz, 200 fF of pad
       and ESD capacitance at each end; no compliance with any standard is claimed
   * - Transmitter
     - 50 ohm source, 400 mVpp into a matched load, 60 ps edges (20 to 80 %)
   * - Data
     - PRBS7 after training, 40 mVpp of 125 MHz ripple on vdd

Temperature
~~~~~~~~~~~

The sign-off pairs slow devices with 105 °C and a low supply, and fast devices with -40 °C and a
high supply. At the two other ends the present slice gives (``signoff sim`` runs outside CI, extracted
slice):

- slow-cold at 1.71 V: code 0 at 0.561 ns on the delay sweep and 0.590 ns in the lane's own drive,
  and at the 2 ns period 1.53 ns of sampling delay at code 68 in the model bench's line deck, with
  11.8 ps of spread over the symbol history, but the largest step is 20.7 ps (code 63), over 20 ps;
- fast-hot: the highest code stays below 1.4 ns (1.180 ns at 1.89 V and 1.212 ns at 1.71 V).

These two ends miss the delay rows (``crossed/temperature_ends`` in the known limits). Slow-cold at
1.89 V was not run. The crossed-corner runs of earlier circuits, on the schematic and outside CI, are
kept in ``doc/crossed_corners.rst``:

- the reworked delay line of f3d0372 at ss, 1.71 V, -40 °C was monotonic over 0.520 to 2.741 ns, with
  34 steps over 20 ps (up to 25.0 ps at code 119);
- the same line at ff, 1.71 V, 105 °C reached only 1.319 ns at code 127, under the 1.4 ns the
  specification asks;
- the comparator of 74f144b took 230 ps at ± 50 mV with slow devices and low resistance, and its
  hysteresis window was 2.5 mV at ff, 1.71 V, 105 °C and 25.5 mV at ss, -40 °C;
- the CTLE of 8b3c87b gave 6.6 to 6.9 dB at boost 3 at the cold crossings, and the termination
  44.3 to 55.7 ohm over the kit's resistor corners.

Conditions of the figures
-------------------------

- vdd is an ideal source with the ripple, vtt an ideal DC source, and iref an ideal 20 µA source from
  a copy of vdd without ripple. The register pins are driven through 1 kohm from vdd or ground.
- The lane and its model replay run on the committed parameter set of their corner, which the model
  bench of the same CI run reproduces (``params_current``).
- The lane, model and delay benches run ngspice in its own device mode, and the other decks under
  the kit's start-up (``ngbehavior=hsa``), so multi-finger devices are binned differently between
  them (``bench/ngspice_mode``, design review finding R44).
- A transistor run this short proves no low error rate, and ngspice's devices are noiseless in
  transient. The lane compared 272 to 288 bits a corner in the CI run of 1c4fead. The model's error
  counts are estimates over a million bits a trace with 3 ps rms of jitter on every transmitter edge
  and 1 mV rms of noise at every latch decision.
- The latch's residual offset is from 16 mismatch samples at tt only (design review finding R28).
  The latch trim collapses at ss on the drawn slice (R27, ``block/latch_trim_range``). The logic
  bench passes its 48 cases on the present parameter sets, but failed ss cases on earlier ones.
- The latch table that the model reads moves by more than its resolution on small changes of the
  line (R47, ``bench/latch_char_stability``), and the folded netlist of the command benches is not
  held to the extraction in CI (R46).
- The capture setup and hold are timed against launch, not against the delayed capture clock (R30).
- The delay line misses its supply row at every corner (R26, R39). At the 2 ns period it is reset
  before the next launch up to about code 95 at ss (R41, B2), and the model's ss table ends at code 80.
- The supply is ideal apart from its ripple, the lane sees four ripple phases (R58), and some
  schematics and the wires between blocks lack estimated wire loads (R57).

Results
-------

The release check (``signoff run --release``) ran once on each configuration after the last CI run,
on the same commit. It ended ``SIGNOFF PASS`` for ``tap_slice`` and ``SIGNOFF FAIL`` for
``lira_rx``, whose missed row (delay_supply) stands pending and is not marked out of reach in
the locked limits, so no release can be cut yet.

.. BEGIN GENERATED RESULTS

The tables down to the end of this section are generated by ``scripts/datasheet.py``
(``make datasheet``) from the CI run of commit 1c4fead on a clean clone: its
``spec/values.csv`` and ``report.json`` for each configuration and the figures its benches printed.
The release verdicts come from ``signoff run --release`` on commit 1c4fead.
They are not edited by hand.

Sign-off verdicts
~~~~~~~~~~~~~~~~~

+------------------------------------------------------------------+---------+---------------------+
| Run                                                              | Verdict | Failed or open      |
+==================================================================+=========+=====================+
| ``signoff run signoff/lira_rx.toml``, CI run of 1c4fead          | OPEN    | spec (delay_supply) |
+------------------------------------------------------------------+---------+---------------------+
| ``signoff run signoff/tap_slice.toml``, CI run of 1c4fead        | PASS    | none                |
+------------------------------------------------------------------+---------+---------------------+
| ``signoff run --release signoff/lira_rx.toml``, commit 1c4fead   | FAIL    | spec (delay_supply) |
+------------------------------------------------------------------+---------+---------------------+
| ``signoff run --release signoff/tap_slice.toml``, commit 1c4fead | PASS    | none                |
+------------------------------------------------------------------+---------+---------------------+

Specification rows
~~~~~~~~~~~~~~~~~~

+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| Row                                                                                                                                                                                                                                                                                                                        | Limit                    | tt                  | ss      | ff      | View                          | Sign-off |
+============================================================================================================================================================================================================================================================================================================================+==========================+=====================+=========+=========+===============================+==========+
| PRBS7 bit errors on transistors, 25 mm trace, 40 mVpp ripple, typical corner                                                                                                                                                                                                                                               | at most 0 bits           | 0                   |         |         | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| PRBS7 bit errors on transistors, 25 mm trace, 40 mVpp ripple, every corner                                                                                                                                                                                                                                                 | at most 0 bits           | 0                   | 0       | 0       | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| bits compared in the transistor lane run (two PRBS7 periods at least)                                                                                                                                                                                                                                                      | at least 254 bits        | 272                 | 288     | 288     | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| smallest distance over all bits and latches between sampling instant and falling-edge crossing, on transistors (drawn block extracted once drawn)                                                                                                                                                                          | at least 50 ps           | 100.4               | 88.09   | 108.2   | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| link model against transistors on the timing margin, same corner and codes                                                                                                                                                                                                                                                 | at most 20 %             | 4.483               | 3.096   | 2.64    | model against extracted slice | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| receiver energy per bit on transistors, from vdd and the bench reference current                                                                                                                                                                                                                                           | at most 20 pJ/bit        | 14.94               |         |         | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| largest step of the sampling delay (comparator input crossing to latch clock) between adjacent codes, on transistors                                                                                                                                                                                                       | at most 20 ps            | 12.02               | 14.19   | 10.23   | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| code steps whose sampling delay does not increase, on transistors                                                                                                                                                                                                                                                          | at most 0 steps          | 0                   | 0       | 0       | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| sampling delay at the lowest code, from the comparator input crossing, on transistors                                                                                                                                                                                                                                      | at most 0.6 ns           | 0.4774              | 0.5567  | 0.4104  | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| sampling delay at the highest code, from the comparator input crossing, on transistors                                                                                                                                                                                                                                     | at least 1.4 ns          | 1.681               | 1.912   | 1.456   | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| sampling-delay supply sensitivity at the 1.25 ns setting, the larger of a static step and a 125 MHz ripple, on transistors                                                                                                                                                                                                 | at most 0.5 ps/mV        | 0.6904              | 0.7681  | 0.7144  | extracted slice               | missed   |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| residual timing offset of a timing latch after trim, magnitude, block mismatch bench                                                                                                                                                                                                                                       | at most 15 ps            | 1.084 (worst of 16) |         |         | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| calibration time on the 8 mm trace, link model around the logic; a calibration that sets its fail flag gives no figure                                                                                                                                                                                                     | at most 4096 word clocks | 2554                | 2581    | 2469    | model                         | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| calibration time on the 25 mm trace, link model around the logic; a calibration that sets its fail flag gives no figure                                                                                                                                                                                                    | at most 4096 word clocks | 2652                | 2651    | 2839    | model                         | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| PRBS7 bit errors after training on the 8 mm trace, link model with its stated jitter and noise                                                                                                                                                                                                                             | at most 0 bits           | 0                   | 0       | 0       | model                         | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| PRBS7 bit errors after training on the 25 mm trace, link model with its stated jitter and noise                                                                                                                                                                                                                            | at most 0 bits           | 0                   | 0       | 0       | model                         | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| PRBS7 bits run through the link model on each trace                                                                                                                                                                                                                                                                        | at least 1000000 bits    | 1000000             | 1000000 | 1000000 | model                         | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| insertion loss of the 8 mm trace at 2 GHz between 50 ohm ports                                                                                                                                                                                                                                                             | at least 2 dB            | 2.1                 |         |         | channel model                 | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| insertion loss of the 8 mm trace at 2 GHz between 50 ohm ports                                                                                                                                                                                                                                                             | at most 2.2 dB           | 2.1                 |         |         | channel model                 | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| insertion loss of the 25 mm trace at 2 GHz between 50 ohm ports                                                                                                                                                                                                                                                            | at least 6 dB            | 6.15                |         |         | channel model                 | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| insertion loss of the 25 mm trace at 2 GHz between 50 ohm ports                                                                                                                                                                                                                                                            | at most 6.3 dB           | 6.15                |         |         | channel model                 | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| transient pulse response of the 25 mm ladder against the inverse FFT of its S21, peak-normalised                                                                                                                                                                                                                           | at most 5 %              | 0.003491            |         |         | channel model                 | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| failed cases of the self-checking logic bench around the link model                                                                                                                                                                                                                                                        | at most 0 cases          | 0                   |         |         | logic bench on the model      | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| cases run by the logic bench (both traces and a calibration that cannot succeed, at least)                                                                                                                                                                                                                                 | at least 3 cases         | 48                  |         |         | logic bench on the model      | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| outputs left unknown after reset in the Icarus reset test                                                                                                                                                                                                                                                                  | at most 0 outputs        | 0                   |         |         | RTL in Icarus                 | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| on-chip variation derate applied in the flow's sign-off timing                                                                                                                                                                                                                                                             | at least 5 %             | 5                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| worst setup slack of the routed logic at the slow corner                                                                                                                                                                                                                                                                   | at least 0 ns            | 0.468               |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| worst hold slack of the routed logic at the slow corner                                                                                                                                                                                                                                                                    | at least 0 ns            | 0.326               |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| worst setup slack of the routed logic at the fast corner                                                                                                                                                                                                                                                                   | at least 0 ns            | 3.121               |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| worst hold slack of the routed logic at the fast corner                                                                                                                                                                                                                                                                    | at least 0 ns            | 0.128               |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| detailed-routing violations of the routed logic                                                                                                                                                                                                                                                                            | at most 0 violations     | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| failed cases of the logic bench on the tt parameter set                                                                                                                                                                                                                                                                    | at most 0 cases          | 0                   |         |         | logic bench on the model      | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| outputs left unknown by the reset test on the routed netlist, slow corner delays                                                                                                                                                                                                                                           | at most 0 outputs        | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| outputs left unknown by the reset test on the routed netlist, fast corner delays                                                                                                                                                                                                                                           | at most 0 outputs        | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| reads with clk_word stopped that differ from the last read before it stopped or lack loss of signal, on the routed netlist, slow corner delays                                                                                                                                                                             | at most 0 checks         | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| reads with clk_word stopped that differ from the last read before it stopped or lack loss of signal, on the routed netlist, fast corner delays                                                                                                                                                                             | at most 0 checks         | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| output bits left unknown on the routed netlist through reset, a register write and read and a training against the lane stub, slow corner delays                                                                                                                                                                           | at most 0 outputs        | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| output bits left unknown on the routed netlist through reset, a register write and read and a training against the lane stub, fast corner delays                                                                                                                                                                           | at most 0 outputs        | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| output samples of the training case on the routed netlist that differ from the RTL run of the same stimulus, slow corner delays                                                                                                                                                                                            | at most 0 samples        | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| output samples of the training case on the routed netlist that differ from the RTL run of the same stimulus, fast corner delays                                                                                                                                                                                            | at most 0 samples        | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| check_setup warnings on the routed logic                                                                                                                                                                                                                                                                                   | at most 0 warnings       | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| nets that still break the antenna rules after the flow's last antenna repair                                                                                                                                                                                                                                               | at most 0 nets           | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| max slew violations in the flow's finish report                                                                                                                                                                                                                                                                            | at most 0 pins           | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| max capacitance violations in the flow's finish report                                                                                                                                                                                                                                                                     | at most 0 pins           | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| max fanout violations in the flow's finish report                                                                                                                                                                                                                                                                          | at most 0 pins           | 0                   |         |         | routed logic                  | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| numbers of the committed parameter set of the corner that differ from the model bench's characterisation by more than 1e-5 of their column's largest magnitude                                                                                                                                                             | at most 0 numbers        | 0                   | 0       | 0       | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| sampling delay at code 0 in the lane's own drive (8 and 25 mm traces, CTLE at boost 2, symbols 0 and 3 in turn at the 2 ns period), worst of both traces, both histories and the three latches, from the rising zero crossing of outp - outn to dly at vdd/2, on transistors                                               | at most 0.6 ns           | 0.4929              | 0.5752  | 0.424   | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| largest sampling delay that a held code gives to every symbol of a PRBS7 run at the 2 ns period in the lane's own drive (8 and 25 mm traces, CTLE at boost 2, codes 84 to 124 by 8, 12 symbols timed at each), the smaller of the two traces, from the rising zero crossing of outp - outn to dly at vdd/2, on transistors | at least 1.4 ns          | 1.578               | 1.514   | 1.659   | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| major carries (2^k - 1 to 2^k, k = 1 to 6) whose sampling delay does not increase, on transistors                                                                                                                                                                                                                          | at most 0 carries        | 0                   | 0       | 0       | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+
| sampling delay at code 127 on the carries run, from the comparator input crossing, on transistors                                                                                                                                                                                                                          | at least 1.4 ns          | 1.661               | 1.889   | 1.432   | extracted slice               | met      |
+----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+--------------------------+---------------------+---------+---------+-------------------------------+----------+

+-----------------------------------------------------------------------------------------------------------------+---------------+-------+-------+----+------------------+----------+
| Row                                                                                                             | Limit         | tt    | ss    | ff | View             | Sign-off |
+=================================================================================================================+===============+=======+=======+====+==================+==========+
| largest step of the drawn tap slice's delay from launch to latch clock between adjacent codes, extracted layout | at most 20 ps | 12.03 | 15.01 | 10 | extracted layout | met      |
+-----------------------------------------------------------------------------------------------------------------+---------------+-------+-------+----+------------------+----------+

Transistor lane
~~~~~~~~~~~~~~~

+--------------------------------------------------+---------------------+---------------------+---------------------+---------+
| Figure                                           | tt                  | ss                  | ff                  | Unit    |
+==================================================+=====================+=====================+=====================+=========+
| Bits compared, bit errors                        | 272, 0              | 288, 0              | 288, 0              | bits    |
+--------------------------------------------------+---------------------+---------------------+---------------------+---------+
| Symbols sent, launch edges                       | 152, 152            | 152, 152            | 152, 152            | symbols |
+--------------------------------------------------+---------------------+---------------------+---------------------+---------+
| Codes, latches 1 to 3 (trained on the model)     | 33, 56, 77          | 21, 45, 65          | 43, 68, 90          |         |
+--------------------------------------------------+---------------------+---------------------+---------------------+---------+
| Trims, latches 1 to 3 (trained on the model)     | 1, 1, 3             | -4, -2, -1          | 2, 3, 2             |         |
+--------------------------------------------------+---------------------+---------------------+---------------------+---------+
| Timing margin, latches 1 to 3                    | 114.6, 105.9, 100.4 | 88.09, 106.2, 95.58 | 111, 110.7, 108.2   | ps      |
+--------------------------------------------------+---------------------+---------------------+---------------------+---------+
| Model margin on the same symbols, latches 1 to 3 | 111.1, 104.9, 107.9 | 90.82, 111.2, 112.2 | 111.1, 111.1, 115.6 | ps      |
+--------------------------------------------------+---------------------+---------------------+---------------------+---------+
| Model against transistors                        | 4.483               | 3.096               | 2.64                | %       |
+--------------------------------------------------+---------------------+---------------------+---------------------+---------+
| Capture setup, hold against launch               | 56.54, 1299         | 12.65, 6.242        | 176, 1138           | ps      |
+--------------------------------------------------+---------------------+---------------------+---------------------+---------+

Energy by block
~~~~~~~~~~~~~~~

+------------------------------------------------+-------------+--------------+--------------+--------+
| Figure                                         | tt          | ss           | ff           | Unit   |
+================================================+=============+==============+==============+========+
| bias, with the reference current               | 0.3627      | 0.3396       | 0.3872       | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| ctle                                           | 2.334       | 1.918        | 2.886        | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| ct_comparator                                  | 4.482       | 4.031        | 4.829        | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| tap_slice 1                                    | 2.135       | 1.858        | 2.293        | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| tap_slice 2                                    | 2.488       | 2.283        | 2.616        | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| tap_slice 3                                    | 2.776       | 2.586        | 2.861        | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| thermo_decoder                                 | 0.05901     | 0.05402      | 0.06332      | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| deserialiser                                   | 0.2276      | 0.2078       | 0.2491       | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| word_divider                                   | 0.07277     | 0.06724      | 0.07867      | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| Sum of the blocks                              | 14.9368     | 13.3453      | 16.2629      | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| Lane figure (vdd source and reference current) | 14.9367     | 13.3452      | 16.2629      | pJ/bit |
+------------------------------------------------+-------------+--------------+--------------+--------+
| vtt mean current, power delivered              | 26.56, 23.9 | 24.87, 21.26 | 28.33, 26.77 | uA, uW |
+------------------------------------------------+-------------+--------------+--------------+--------+

Link model
~~~~~~~~~~

+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Figure                        | tt                         | ss                       | ff                      | Unit           |
+===============================+============================+==========================+=========================+================+
| Calibration, 8 mm             | 2554                       | 2581                     | 2469                    | word clocks    |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Codes, 8 mm                   | 33, 57, 77                 | 22, 45, 65               | 43, 68, 90              |                |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Trims, 8 mm                   | 3, 5, 2                    | -1, 3, -2                | 1, 0, 1                 |                |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Edges E0 to E3, 8 mm          | 20.25, 45.31, 67.5, 87.62  | 9, 34.62, 54.75, 75.5    | 29.31, 56.5, 79, 99.88  | codes          |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Bit errors, bits, 8 mm        | 0, 1000000                 | 0, 1000000               | 0, 1000000              | bits           |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Margin, latches 1 to 3, 8 mm  | 111.3, 115.4, 109.6        | 99.98, 112.7, 111.5      | 113.1, 115.3, 117.5     | ps             |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Calibration, 25 mm            | 2652                       | 2651                     | 2839                    | word clocks    |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Codes, 25 mm                  | 33, 56, 77                 | 21, 45, 65               | 43, 68, 90              |                |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Trims, 25 mm                  | 1, 1, 3                    | -4, -2, -1               | 2, 3, 2                 |                |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Edges E0 to E3, 25 mm         | 20.69, 44.81, 67.19, 87.56 | 8.5, 33.75, 55.19, 75.56 | 30, 56.31, 79.25, 100.1 | codes          |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Bit errors, bits, 25 mm       | 0, 1000000                 | 0, 1000000               | 0, 1000000              | bits           |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Margin, latches 1 to 3, 25 mm | 110.6, 104.5, 107.5        | 90.68, 111.1, 112        | 110.2, 110.5, 114.9     | ps             |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+
| Stated jitter, noise, seed    | 3, 1, 20261                | 3, 1, 20261              | 3, 1, 20261             | ps rms, mV rms |
+-------------------------------+----------------------------+--------------------------+-------------------------+----------------+

Block figures
~~~~~~~~~~~~~

+----------------------------------------------------+---------------+---------------+---------------+----------+
| Figure                                             | tt            | ss            | ff            | Unit     |
+====================================================+===============+===============+===============+==========+
| Step response, 25 mm, low and high level           | -220.8, 216.2 | -261.6, 237.9 | -186.6, 186.7 | mV       |
+----------------------------------------------------+---------------+---------------+---------------+----------+
| Comparator latency at 50 mV                        | 194.8         | 230.3         | 151.3         | ps       |
+----------------------------------------------------+---------------+---------------+---------------+----------+
| Comparator supply term                             | -0.04662      | -0.06801      | -0.03387      | ps/mV    |
+----------------------------------------------------+---------------+---------------+---------------+----------+
| Latch aperture at trim 0, span over trim           | -6.376, 2.817 | 9.777, 12.9   | -1.814, 3.666 | ps       |
+----------------------------------------------------+---------------+---------------+---------------+----------+
| Latch offset at trim 0, trim step                  | -5.353, 2.15  | 1.027, 1.177  | -7.221, 2.872 | mV       |
+----------------------------------------------------+---------------+---------------+---------------+----------+
| Line spread over the symbol history, last code run | 7.362, 104    | 55.88, 96     | 3.117, 112    | ps, code |
+----------------------------------------------------+---------------+---------------+---------------+----------+

+-------------------------------------+---------------+---------------+---------------+----------+
| Figure                              | tt            | ss            | ff            | Unit     |
+=====================================+===============+===============+===============+==========+
| Sampling delay at code 0, code 127  | 0.4774, 1.681 | 0.5567, 1.912 | 0.4104, 1.456 | ns       |
+-------------------------------------+---------------+---------------+---------------+----------+
| Largest step, at code               | 12.02, 63     | 14.19, 63     | 10.23, 63     | ps, code |
+-------------------------------------+---------------+---------------+---------------+----------+
| Line against the model's 2 ns table | 62.9          | 43.65         | 84.66         | ps       |
+-------------------------------------+---------------+---------------+---------------+----------+

+------------------------------------------------------------------+----------------+----------------+----------------+------+
| Figure                                                           | tt             | ss             | ff             | Unit |
+==================================================================+================+================+================+======+
| Sampling delay at code 0 in the lane's own drive, 8 mm and 25 mm | 0.488, 0.4929  | 0.5712, 0.5752 | 0.4196, 0.424  | ns   |
+------------------------------------------------------------------+----------------+----------------+----------------+------+
| Comparator and line at code 0, 25 mm                             | 0.1804, 0.3132 | 0.2101, 0.3662 | 0.1548, 0.2692 | ns   |
+------------------------------------------------------------------+----------------+----------------+----------------+------+

+------------------------------------------------------------------------------+--------------+--------------+--------------+------+
| Figure                                                                       | tt           | ss           | ff           | Unit |
+==============================================================================+==============+==============+==============+======+
| Largest delay that a held code gives to every symbol at 2 ns, 8 mm and 25 mm | 1.578, 1.584 | 1.514, 1.516 | 1.659, 1.662 | ns   |
+------------------------------------------------------------------------------+--------------+--------------+--------------+------+
| Code that gives it, 8 mm and 25 mm                                           | 108, 108     | 92, 92       | 124, 124     | code |
+------------------------------------------------------------------------------+--------------+--------------+--------------+------+

+----------------------------------------------+---------+---------+---------+-------+
| Figure                                       | tt      | ss      | ff      | Unit  |
+==============================================+=========+=========+=========+=======+
| Supply sensitivity, worst of step and ripple | 0.6904  | 0.7681  | 0.7144  | ps/mV |
+----------------------------------------------+---------+---------+---------+-------+
| Static supply term                           | -0.3909 | -0.5714 | -0.2527 | ps/mV |
+----------------------------------------------+---------+---------+---------+-------+
| Sampling delay of the code used              | 1.246   | 1.247   | 1.252   | ns    |
+----------------------------------------------+---------+---------+---------+-------+

Drawn slice
~~~~~~~~~~~

+---------------------------------------+--------+------+
| Figure (extracted slice)              | Value  | Unit |
+=======================================+========+======+
| Area                                  | 11844  | um2  |
+---------------------------------------+--------+------+
| Wiring capacitance, all nets          | 1430.6 | fF   |
+---------------------------------------+--------+------+
| Largest delay step, launch to dly, tt | 12.03  | ps   |
+---------------------------------------+--------+------+
| Largest delay step, launch to dly, ss | 15.01  | ps   |
+---------------------------------------+--------+------+
| Largest delay step, launch to dly, ff | 10     | ps   |
+---------------------------------------+--------+------+

Logic
~~~~~

+-------------------------------------------+------------------+-------------+
| Figure                                    | Value            | Unit        |
+===========================================+==================+=============+
| Synthesised cells, area                   | 4558, 45255.9    | um2         |
+-------------------------------------------+------------------+-------------+
| Routed cells, cell area                   | 6039, 51788.4    | um2         |
+-------------------------------------------+------------------+-------------+
| Core area, die area                       | 89873.7, 95388.3 | um2         |
+-------------------------------------------+------------------+-------------+
| Setup, hold slack, slow corner            | 0.468, 0.326     | ns          |
+-------------------------------------------+------------------+-------------+
| Setup, hold slack, fast corner            | 3.121, 0.128     | ns          |
+-------------------------------------------+------------------+-------------+
| Training case on the routed netlist       | 2948             | word clocks |
+-------------------------------------------+------------------+-------------+
| Logic bench cases, failures               | 48, 0            | cases       |
+-------------------------------------------+------------------+-------------+
| Failures on the tt, ss, ff parameter sets | 0, 0, 0          | cases       |
+-------------------------------------------+------------------+-------------+

.. END GENERATED RESULTS

Plots
-----

.. figure:: lane_eye.png

   Eye at the latch inputs (outp - outn) at tt, ss and ff, folded on each symbol's own rising
   crossing, with each latch's mean sampling instant (latch clock plus the aperture at its trim),
   from the lane waves of the CI run of 1c4fead (extracted slice, 152 symbols a corner), drawn by
   ``scripts/plot_eye.py`` (``make eye-plot``).

.. figure:: bathtub.png

   Bathtub of each latch from the link model (``make bathtub`` at commit 1c4fead, committed
   parameter sets of tt, ss and ff, 25 mm trace, codes and trims as the logic trained them): the
   decision error rate of one latch against its sampling instant, moved alone, with 3 ps rms of
   jitter on every transmitter edge and 1 mV rms of noise at every decision, over 2,000,079 PRBS7
   symbols a point. Rates are counted down to 5e-7. Below that each side is extrapolated (dashed) by
   a straight line in Q, fitted to the points with 10 errors or more up to a tenth of the rate at
   which the side levels off. The rate levels off near one quarter, because past an edge only one
   symbol value in four can be misread. The openings at 1e-12 are 158 to 167 ps, extrapolated, and
   are estimates of the model.

.. figure:: training_ss.png

   Training trace from the link model (``make training-trace`` at commit 1c4fead, committed
   parameter set of ss, 25 mm trace): each latch's code, trim and swap, the decoder's sel and the
   sequencer's phase at every word clock from start to done, 2651 word clocks, with the edges E0
   to E3 dashed from the word clock at which the sequencer stores them.

.. figure:: channel_loss.png

   Loss of both traces, drawn by ``scripts/plot_channel.py`` from a channel bench run (channel model).

.. figure:: tap_slice_layout.png

   The drawn tap slice, 76.8 by 154.2 µm, drawn by ``scripts/plot_layout.py`` from ``make layout``.

Energy
------

The lane bench feeds each block's vdd terminal through a current-sense source of its own and gives
each block's energy over the same measured window as the lane's own figure (the energy table above).
The activity is that of the lane run: PRBS7 at 1 Gb/s over the 25 mm trace with 40 mVpp of ripple,
so every slice fires once a symbol (500 million times a second), with the trained codes and trims
and 5 fF on each output. The bias's figure includes the reference current at vdd. The register
drivers in the bench are the only vdd load outside the blocks, and their share is the difference
between the lane's figure and the block sum, which agree within 0.0001 pJ/bit at every corner.

At tt, in the CI run of 1c4fead on the extracted slice, the receiver takes 14.94 pJ/bit against the
specification's 20. Against the plan's budget the comparator (4.48 pJ/bit against 3.6) and the three
slices (7.40 pJ/bit together against 2.7) are over, and the CTLE (2.33 against 3.6), the bias (0.36
against 0.5) and the decoder, deserialiser and divider (0.36 together against 0.5) are under. A
slice takes more energy at a higher code (2.14, 2.49 and 2.78 pJ/bit at codes 33, 56 and 77),
as its starved nodes then charge more of their switched load. vtt's power is not counted in the
figure; it carries the termination current, whose mean is about 27 µA at tt.

Area
----

The drawn tap slice's area and wiring capacitance are in the drawn slice table above. The CTLE,
comparator, bias, termination, decoder, deserialiser and divider are not drawn, so the slice's whole
area is not known. The logic's routed area is in the logic table.

Known limits
------------

Every item below stands open in ``signoff/pending``, which gives its figures with the run and view
that made them, its cause where known, and the attempts made. ``make datasheet`` fails when this
list and ``signoff/pending`` differ.

- ``lira_rx:spec:delay_supply``: the line's supply sensitivity at the 1.25 ns code is 0.69, 0.77 and 0.71 ps/mV at tt, ss and ff against 0.5, after five recorded attempts (CI run of 1c4fead, extracted slice).
- ``model/e0_sign``: the model's register read drops EDGE0's sign, so an extrapolated E0 of -1.5 codes would read 126.5.
- ``logic/noise_free_trim_seeds``: the noise-free ±10 mV offset cases fail 43 of 120 runs at ss and ff over 30 shifted seeds, outside CI.
- ``logic/prbs_lock_seam``: the Icarus case ``prbs_lock`` counts one error at the seam between pattern and PRBS7 before lock, a listed miss.
- ``fault/model_row``: no circuit fault is judged on a row that the model computes.
- ``ci/flow_cpu``: the flow bench took 2206 CPU s (1037 on a faster machine) against the plan's 15 minutes.
- ``ci/flow_ends_last``: the sign-off starts the flow after the lanes, so it ends last (tool).
- ``model/boost_step``: no model run steps the boost register.
- ``model/falling_step``: the model uses the rising step for falling edges, whose levels differ by 10 % at ss on 25 mm.
- ``model/comparator_mismatch``: the comparator's trip spreads with σ 5.5 mV and its latency with σ 13.6 ps at tt, untrimmed and left out of the model.
- ``block/latch_trim_range``: on the drawn slice the trim moves the offset by -11.7 to +14.9 mV at ss, not monotonic, against ±83 mV on the schematic.
- ``block/line_arming_code0``: the arming with a launch as long as a symbol is not shown by the latch decks.
- ``block/latch_decision_time``: on the drawn slice the latch resolves 128 mV in 0.22 to 0.30 ns at ss, and t follows 0.63 to 1.0 ns after the latch clock.
- ``block/latch_clock_fall``: the latch clock falls in 187 ps at ss, and no bench checks that precharge ends within symbol 0's low time.
- ``block/comparator_zero_input``: the comparator's rising trip sits at 0 mV, so a pad floating at vtt can make launch chatter.
- ``block/ct_comparator_small_input``: the comparator takes 237 ps at ±50 mV at ss with 250 ps input ramps, over 0.22 ns.
- ``block/capture_window``: the lane times capture setup and hold against launch, not against the delayed capture clock.
- ``block/ctle_plate_hold``: the CTLE's open boost plates are held at the midpoint of the two source levels, not at each plate's own.
- ``bench/comparator_launch_load``: the comparator, delay and supply decks load launch unlike the lane.
- ``bench/aperture_loads``: the aperture deck still loads launch with a 30 fF stand-in.
- ``bench/delay_time_grid``: the delay sweep's time grid moves its ss figures by up to 12 ps.
- ``bench/latch_offset_time``: a latch_offset sample takes 19 decisions and up to 36 s, over the 18 s its cap allows.
- ``crossed/delay_ss_cold_step``: an earlier line had 34 steps over 20 ps, up to 25.0 ps, at ss, 1.71 V, -40 °C (schematic).
- ``crossed/delay_ff_hot_low_range``: an earlier line reached 1.319 ns at code 127 at ff, 1.71 V, 105 °C (schematic).
- ``crossed/comparator_ss_lowrc``: an earlier comparator took 230 ps at ±50 mV at ss with low R and C (schematic).
- ``crossed/comparator_hysteresis``: an earlier comparator's hysteresis was 2.5 mV at ff, 105 °C and 25.5 mV at ss, -40 °C (schematic).
- ``crossed/temperature_ends``: slow-cold has a 20.7 ps step, and fast-hot keeps the highest code below 1.4 ns (1.180 ns at 1.89 V, 1.212 ns at 1.71 V).
- ``bench/ngspice_mode``: the lane, model and delay benches run ngspice in its own device mode and the other decks under the kit's start-up.
- ``bench/supply_crossing_level``: the supply deck crosses dly at half the instantaneous vdd; at a fixed 0.9 V it reads 0.78 to 0.84 ps/mV.
- ``bench/latch_char_stability``: the latch table that the model reads moves by far more than its resolution on small changes of the line.
- ``bench/latch_offset_table``: a trim change takes 3 to 4.5 ns to reach the latch, and the slow node was not traced.
- ``block/line_memory``: the line recovers from each symbol with a time constant of about 1 ns, so the spaced sweeps keep 4 ns between symbols.
