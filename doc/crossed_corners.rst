Crossed corners
===============

The three locked corners pair slow devices with high resistance and capacitance, a low supply and heat
(ss), and fast devices with low resistance and capacitance, a high supply and cold (ff). The
specification's ranges (1.8 V ±5 %, -40 to 105 °C) also allow the crossings below, and the kit's
resistor and MIM corners move apart from its transistor corners. We ran each block's shortest bench once
at four crossings, to find what the locked corners hide. These runs are outside CI, no row gates on
them, and every figure is from the schematic (junction areas and estimated wire loads, no extraction).

.. list-table:: Crossed corners (vtt is half the supply)
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -40 °C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 °C
     - low
   * - ss_lowrc
     - ss
     - 1.71 V
     - 105 °C
     - low
   * - ff_highrc
     - ff
     - 1.89 V
     - -40 °C
     - high

Where a figure is compared with a locked corner, that corner was run here with the same bench and
circuit, unless the text says the figure was recorded earlier.

Versions
--------

The tap slice, the bias and the comparator were being reworked while these runs were made, so every run
names the circuit version it used.

- **head** is every circuit as committed at 8b3c87b. It holds the first-lane comparator and the
  first-lane delay line with eight starved stages.
- **74f144b** differs from head only in the comparator (one-sided hysteresis, wider converter,
  "217 ps at 50 mV at ss").
- **f3d0372** is the reworked delay line and bias (two nodes starved on the timing edge and reset from
  the line's own output, 2 µm MIM units), with the 74f144b comparator and the latch edits of that
  commit. It was copied from the working tree at 05:57, and every circuit and the delay testbench
  match the commit.

The benches were copied before the runs. ``ctle_ac``, ``digital_tran``, ``delay`` (128 spaced codes,
three slices) and ``aperture`` are as committed at 8b3c87b. f3d0372 was run on its own ``delay``
testbench (one slice, 128 spaced codes, then the 2 ns period run), with the period figures printed by
``delay_table --period-wave``. ``ct_comparator_tran`` is the bench committed with 74f144b (±200, ±50 and ±25 mV, 100 and 250 ps ramps, a 730 ohm source), and both
comparator versions were run on it.

Results
-------

Figures are taken against the block table of the architecture and, where a bench prints one, the
specification's rows (delay range, step and monotonicity). The columns give, in order:

- ctle: differential output for a 0.8 Vpp source behind 50 ohm (low and high), bandwidth at boost 0,
  peaking at 2 GHz at boost 0 to 3, supply current;
- ct_comparator: the slowest rising latency at ±50 mV and at ±200 mV (100 ps ramps), the hysteresis
  window and the bench's count of missing or extra launch edges;
- tap_slice and bias: the sampling delay D from the comparator input at code 0 and code 127, the
  largest step and monotonicity over the 128 codes;
- digital blocks: wrong words, decoder rows and divider steps, and the shift register's capture setup.

Counts: ``ctle_ac`` is an AC and DC run. ``ct_comparator_tran`` runs 19 symbols (18 timed) in each of
its eleven cases, a quiet run and two ripple phases, and a 400 ns hysteresis ramp. ``delay`` runs
128 codes, one spaced symbol each. ``aperture`` runs 41 symbols at code 0. ``digital_tran`` runs
224 PRBS7 symbols in four runs and checks 49 words, 32 decoder rows and 4 divider start states.

.. list-table:: Block figures at the crossed corners (schematic, outside CI)
   :header-rows: 1
   :widths: 14 8 10 40 18 14

   * - Block
     - Version
     - Crossing
     - Figure
     - Limit or target
     - Verdict
   * - rx_term
     - head
     - ss_cold
     - 55.5 ohm
     - 50 ohm, no tolerance given
     - works
   * - rx_term
     - head
     - ff_hot_low
     - 44.5 ohm
     - 50 ohm, no tolerance given
     - works
   * - rx_term
     - head
     - ss_lowrc
     - 44.3 ohm
     - 50 ohm, no tolerance given
     - works
   * - rx_term
     - head
     - ff_highrc
     - 55.7 ohm
     - 50 ohm, no tolerance given
     - works
   * - ctle
     - head
     - ss_cold
     - -361/+277 mV, 8.5 GHz, peaking 0.8/2.9/4.7/6.6 dB, 1.04 mA
     - ±200 mV, 2.5 GHz, 0 to 6 dB, 2.0 mA
     - works, boost 3 over 6 dB
   * - ctle
     - head
     - ff_hot_low
     - -233/+228 mV, 8.2 GHz, peaking -0.1/1.6/3.3/5.2 dB, 1.41 mA
     - as above
     - works
   * - ctle
     - head
     - ss_lowrc
     - -262/+233 mV, 8.7 GHz, peaking 0.8/2.2/3.7/5.4 dB, 1.40 mA
     - as above
     - works
   * - ctle
     - head
     - ff_highrc
     - -280/+276 mV, 8.3 GHz, peaking -0.4/2.3/4.5/6.9 dB, 1.23 mA
     - as above
     - works, boost 3 over 6 dB
   * - ct_comparator
     - head
     - ss_cold
     - 258 ps at ±50 mV, 213 ps at ±200 mV, 17.7 mV, 0 edge errors
     - 0.22 ns at ±50 mV, 15 mV, no false edge
     - misses latency
   * - ct_comparator
     - head
     - ff_hot_low
     - 253 ps, 190 ps, 15.9 mV (offset -3.9 mV), 0
     - as above
     - misses latency
   * - ct_comparator
     - head
     - ss_lowrc
     - 319 ps, 224 ps, 18.9 mV, 0
     - as above
     - misses latency
   * - ct_comparator
     - head
     - ff_highrc
     - 193 ps, 168 ps, 13.3 mV, 0
     - as above
     - works, window under 15 mV
   * - ct_comparator
     - 74f144b
     - ss_cold
     - 195 ps, 183 ps, 25.5 mV, 2 edge errors at ±25 mV
     - as above
     - fails, window too wide
   * - ct_comparator
     - 74f144b
     - ff_hot_low
     - 169 ps, 154 ps, 2.5 mV (trips at -13.4 and -15.8 mV), 0
     - as above
     - fails, window collapsed
   * - ct_comparator
     - 74f144b
     - ss_lowrc
     - 230 ps, 188 ps, 11.4 mV, 0
     - as above
     - misses latency
   * - ct_comparator
     - 74f144b
     - ff_highrc
     - 147 ps, 144 ps, 14.8 mV, 0
     - as above
     - works
   * - tap_slice and bias
     - head
     - ss_cold
     - D(0) 0.909 ns, 43 ps steps to code 95, code 88 below 87, no latch clock at 26 codes from 99
     - D(0) 0.6 ns, D(127) 1.4 ns, 20 ps, monotonic
     - fails, stops above code 98
   * - tap_slice and bias
     - head
     - ff_hot_low
     - D(0) 0.641 ns, D(127) 1.459 ns, 10.1 ps, monotonic
     - as above
     - misses D(0)
   * - tap_slice and bias
     - head
     - ss_lowrc
     - D(0) 0.838 ns, D(127) 1.825 ns, 12.2 ps, monotonic
     - as above
     - misses D(0), as at ss
   * - tap_slice and bias
     - head
     - ff_highrc
     - D(0) 0.614 ns, steps to 70 ps from code 37, no latch clock at codes 119 and 125 to 127
     - as above
     - fails, stops at high codes
   * - tap_slice and bias
     - f3d0372
     - ss_cold
     - D(0) 0.520 ns, D(127) 2.741 ns, 25.0 ps (34 steps over 20 ps from code 40), monotonic; 2 ns period spread 8.7 ps
     - as above
     - misses step
   * - tap_slice and bias
     - f3d0372
     - ff_hot_low
     - D(0) 0.415 ns, D(127) 1.319 ns, 9.5 ps, monotonic; 2 ns period spread 1.9 ps
     - as above
     - misses D(127)
   * - tap_slice and bias
     - f3d0372
     - ff_highrc
     - D(0) 0.354 ns, D(127) 2.028 ns, 17.5 ps, monotonic; 2 ns period spread 3.2 ps
     - as above
     - works
   * - latch (aperture)
     - head
     - ss_cold
     - 67.4 ps at code 0, 0 decisions out of order
     - D(0) plus aperture 0.55 ns
     - latch works, 0.977 ns sampling
   * - latch (aperture)
     - f3d0372
     - ss_cold
     - 16.5 ps at code 0, 0 decisions out of order
     - D(0) plus aperture 0.55 ns
     - works, 0.537 ns sampling
   * - thermo_decoder, deserialiser, word_divider
     - head
     - ss_cold
     - 0 of 49 words, 0 of 32 rows, 0 divider steps wrong, setup 0.216 ns
     - no error
     - works, least setup
   * - thermo_decoder, deserialiser, word_divider
     - head
     - ff_hot_low
     - 0, 0, 0, setup 0.453 ns, load hold 0.287 ns
     - no error
     - works
   * - thermo_decoder, deserialiser, word_divider
     - head
     - ss_lowrc
     - 0, 0, 0, setup 0.263 ns
     - no error
     - works
   * - thermo_decoder, deserialiser, word_divider
     - head
     - ff_highrc
     - 0, 0, 0, setup 0.466 ns, load hold 0.244 ns
     - no error
     - works

Failures
--------

Delay line at the cold crossings (head)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the sampling delay runs from 0.909 ns at code 0 to 3.53 ns at code 98. Most steps are 20
to 44 ps from the first code on, code 88 is 5.8 ps below code 87, and from code 96 the steps grow to between 64
and 183 ps. Codes 99 to 104 and 107 to 127 give no latch clock at all, so the signoff post stops at
symbol 99. At ff_highrc the line reaches 2.99 ns at code 118, with 58 steps over 20 ps from code 37 on,
and codes 119 and 125 to 127 give no latch clock.

Both crossings are cold. A scratch testbench (one 1 ns launch pulse at code 96) timed every stage:

.. list-table:: Stage delays at code 96, stages 2 to 8 (ps)
   :header-rows: 1

   * - Corner
     - Pull-down edges (nmos)
     - Pull-up edges (pmos)
     - Line
   * - ss, 105 °C
     - 273 to 280
     - 254 to 264
     - 2209
   * - ss_cold
     - 257 to 368
     - 397 to 414
     - 3112
   * - ff, -40 °C
     - 124 to 129
     - 144 to 155
     - 1153
   * - ff_highrc
     - 181 to 251
     - 305 to 327
     - 2242

The pull-up is up to 1.25 times slower than the pull-down at ff and up to 1.6 (ss_cold) and 1.8
(ff_highrc) times slower at the crossings, while at ss (105 °C) it is a little faster. Because every stage carries the whole pulse, the pulse
narrows by about 240 ps over the eight stages at code 96, and with each stage needing about twice its
delay to swing, it dies at the highest codes. The tap current is not the main cause at ss_cold. It is
18.8 µA against 20.1 µA at ss (operating point of the bias and three slices), while the pmos diode in
the slice needs 0.97 V between source and gate against 0.72 V at ss. The likely cause is the cold
pmos: its small switch (1.68 µm in series with a source of about 200 µA) takes headroom from the
source, so the pull-up is no longer set by the starving current. At ff_highrc the high-resistance corner of the
xhigh_po sense resistor also cuts the tap current to 22.5 µA (27.4 µA at ff), and the MIM loads are at
their high end.

Fixes for the line's owner:

- add ss_cold and ff_highrc to the corners at which the line is sized, because the locked ss (hot) is
  not the slow case for a starved pmos edge;
- balance the pull-up at -40 °C (a wider pmos switch, or a longer pmos source with more headroom), or
  use a line that starves one edge only and carries no pulse, as the reworked line does;
- check monotonicity at the crossings, since the bit 3 load was trimmed at tt, ss and ff only.

The reworked line (f3d0372) carries no pulse, and it gives a latch clock at every code at ss_cold, ff_hot_low and
ff_highrc. At ff_highrc it meets every row. At ss_cold it meets the range (0.520 to 2.741 ns) and is
monotonic, but 34 steps exceed 20 ps, from code 40 up to 25.0 ps at code 119. Two things add up there:

- the line is slow (17.5 ps a code on average, 15.3 ps over codes 0 to 63 and 19.6 ps over 64 to 127,
  so the delay grows faster than the load);
- bit 0 weighs more than half of bit 1, so the steps alternate (8.2, 3.4, 11.6, 5.0, 14.5 and 4.9 ps
  from code 1).

At ff_hot_low the reworked line reaches only 1.319 ns at code 127, under the specification's 1.4 ns,
while at ss_cold it spans 2.2 ns and its steps are too large. The span from code 0 to 127 is 2.47
times longer at ss_cold (2.22 ns) than at ff_hot_low (0.90 ns), so no single load unit meets both rows.
The line is slow when cold and fast when hot, so the starving current should fall with temperature
(or the loads be made less temperature dependent) until the spread between these two crossings fits
127 steps of at most 20 ps. The bit 0 and bit 1 loads should also be matched at ss_cold. In the 2 ns period run the spread over the symbol history at ss_cold is ±8.7 ps, over
the ±5 ps that the margin budget allows for edges in flight (±3.2 ps at ff_highrc).

Comparator latency at low resistance (both versions)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ±50 mV the head comparator takes 319 ps at ss_lowrc against 296 ps at ss, and 74f144b takes 230 ps
against 217 ps, over the 0.22 ns target. The gain stages are resistor loaded, so their gain is gm·R and
it falls with the kit's low-resistance corner while the ss devices keep gm low. The locked ss corner
pairs slow devices with high resistance and hides this. The comparator should be sized at ss_lowrc, for
example with stage currents drawn from a replica of the load resistor so that the swing and gain hold
when R moves, or with enough margin at ss to cover the low-R corner.

Comparator hysteresis (74f144b)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

74f144b steers the hysteresis current into the first stage in the high state only, so the rising trip
is at zero and the falling trip a window below. Two crossings break this.

- **ff_hot_low, window collapsed.** The window is 2.5 mV with both trips near -14 mV (-13.4 and
  -15.8 mV), where 15 mV is the target. An operating point at ±40 mV input shows the low level of out3
  at 0.43 V (0.18 V at ss), which is above the threshold of an ff nfet at 105 °C, so the steering
  switch (gate on out3) stays on in the low state and the current flows into s1n in both states. The
  launch edge then comes about 13 mV early and the window no longer guards against kickback. The head
  comparator shows the same effect, smaller (out3 low at 0.25 V, offset -3.9 mV). The switch should be
  driven from a node with a full swing at every corner, such as launch, or out3 must be pulled below
  about 0.1 V at ff and 105 °C.
- **ss_cold, window too wide.** The window grows to 25.5 mV (16 mV at ss), so the falling trip sits at
  -25.3 mV. In the bench's ±25 mV case launch never falls, and the bench counts 2 edge errors. The
  window should be set so that it stays clearly under the smallest overdrive that must reset the
  comparator at ss_cold, for example by taking the steered current from the first stage's own bias so
  that the window tracks that stage's gain.

Sampling delay at code 0 (head)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Code 0 is over the specification's 0.6 ns at every crossing (0.614 ns at ff_highrc, 0.641 ns at
ff_hot_low, 0.838 ns at ss_lowrc, 0.909 ns at ss_cold), as it is at ss. With the latch aperture of 67 ps (ss_cold, code 0) the
sampling instant at code 0 is 0.977 ns at ss_cold, where the block table asks for 0.55 ns. This is
the known range failure of the first-lane line, and ss_cold is its worst case. The reworked line
(f3d0372) gives 0.520 ns at code 0 at ss_cold, and with its latch's aperture of 16.5 ps (taken from the
three-slice aperture testbench, while D comes from the one-slice delay testbench) the sampling instant
is about 0.537 ns, inside the 0.55 ns. At ff_hot_low code 127
reaches only 1.459 ns, 59 ps over the specification's 1.4 ns, the least of the crossings that carry
the pulse to the top code.

Smaller findings
~~~~~~~~~~~~~~~~

- The CTLE's top boost code gives 6.6 dB (ss_cold) and 6.9 dB (ff_highrc) of peaking, over the block
  table's 0 to 6 dB, because the boost MIMs are at their high end. The lane uses boost 2 (3.3 to 4.7 dB
  at the crossings).
- The termination follows the kit's resistor corner alone: 44.3 to 44.5 ohm at low R and 55.5 to
  55.7 ohm at high R.
- The shift register keeps the least capture setup at ss_cold (0.216 ns, against the 0.26 to
  0.33 ns recorded at ss for the same testbench), because the decoder is slowest there. Every word was still right.
- 74f144b draws 2.09 to 2.48 mA at the crossings, over the block table's first-cut 2.0 mA (head: 1.68
  to 1.82 mA). Its rising-edge ripple term is 2.2 ps at ss_cold, over the margin budget's ±2 ps (head:
  2.7 ps).

Not run
-------

- The aperture testbench ran at ss_cold and code 0 only (head and f3d0372). It was not run at the other
  crossings, and the latch's new offset and characterisation testbenches were not run.
- f3d0372's delay testbench did not run at ss_lowrc, and the head and 74f144b comparators are the
  only comparator versions run.
- f3d0372 was not run at the locked corners here, so its figures at the crossings are not compared with
  its own tt, ss and ff figures.
- No mismatch sample, no supply sensitivity testbench and no lane ran at the crossed corners.
- ff devices at 1.89 V and 105 °C with low R and C is also inside the specification's ranges and was
  not run. Both lines are fastest hot (head 1.459 ns and f3d0372 1.319 ns at code 127 at ff_hot_low,
  against 1.60 ns for the head line in the first lane's CI run at ff), so that corner is likely to set
  the top of the range and should be run next.
