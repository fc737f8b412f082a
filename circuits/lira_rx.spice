.subckt lira_rx pad vtt iref boost1 boost0
+ code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ swap1 swap2 swap3 sel1 sel0
+ word7 word6 word5 word4 word3 word2 word1 word0 clk_word
+ outp outn launch dly1 dly2 dly3 t1 t2 t3 sym1 sym0 load
+ vdd vss

* FRONT END
xterm pad vtt vss rx_term
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
xctle pad vtt outp outn boost1 boost0 ibias_ctle vdd vss ctle
xcomp outp outn launch ibias_comp vdd vss ct_comparator

* TIMING TAPS
xtap1 launch outp outn code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 swap1 dly1 t1 ibias_tap1 vdd vss tap_slice
xtap2 launch outp outn code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 swap2 dly2 t2 ibias_tap2 vdd vss tap_slice
xtap3 launch outp outn code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 swap3 dly3 t3 ibias_tap3 vdd vss tap_slice

* SYMBOL TO WORD
xdecoder t1 t2 t3 sel1 sel0 sym1 sym0 vdd vss thermo_decoder
xdeserialiser sym1 sym0 launch load word7 word6 word5 word4 word3 word2 word1 word0 vdd vss deserialiser
xdivider launch load clk_word vdd vss word_divider

* WIRES BETWEEN BLOCKS
* The CTLE outputs and launch run past all three slices, about 150 um each.
cwire_outp outp vss 15f
cwire_outn outn vss 15f
cwire_launch launch vss 20f
.ends lira_rx
