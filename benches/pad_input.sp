lira-edge pad input admittance at 2 GHz
.include $ROOT/circuits/lira_rx.spice

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vvtt vtt 0 {vtt}
iiref vdd iref 20u

* PAD DRIVE
* The pad is held at vtt, the middle of its swing. The source's AC phase is 90 degrees, so the real
* part of its current is the pad's susceptance and needs no imaginary-part function in a measure.
vpad pad 0 dc {vtt} ac 1 90
hpad_current pad_current 0 vpad 1

* CONTROLS
* Codes and trims low, swap and sel low, boost at the lane's setting (boost1 high).
vboost1 boost1 0 {vdd}
vboost0 boost0 0 0

* RECEIVER
xrx pad vtt iref boost1 boost0
+ 0 0 0 0 0 0 0  0 0 0 0 0 0 0  0 0 0 0 0 0 0
+ 0 0 0 0 0  0 0 0 0 0  0 0 0 0 0
+ 0 0 0 0 0
+ word7 word6 word5 word4 word3 word2 word1 word0 clk_word
+ outp outn launch dly1 dly2 dly3 t1 t2 t3 sym1 sym0 load
+ vdd 0 lira_rx
cload_word0 word0 0 5f
cload_word1 word1 0 5f
cload_word2 word2 0 5f
cload_word3 word3 0 5f
cload_word4 word4 0 5f
cload_word5 word5 0 5f
cload_word6 word6 0 5f
cload_word7 word7 0 5f
cload_clk clk_word 0 5f

* MEASURES
* The current into vpad is minus the pad's admittance times the drive, so with the drive at +j its
* real part is the susceptance, omega times the pad's capacitance beside the termination.
.ac lin 3 1.9g 2.1g
.meas ac pad_susceptance find v(pad_current) at=2g
.meas ac pad_capacitance_ff param='pad_susceptance/(2*3.14159265358979*2e9)*1e15'
.end
