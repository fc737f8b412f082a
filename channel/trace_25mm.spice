.subckt trace_25mm near far
* LINE CONSTANTS
* Each of the 36 sections holds 694.4 um of line. The resistance is scaled to the loss the trace must
* show at 2 GHz, not taken from a cross-section, so it is well above that of a copper trace of this impedance.
* The skin branches fit Rdc*sqrt(1 + jf/50MHz) within 3 % from DC to 50 GHz, and the dielectric branches
* hold tan delta between 0.016 and 0.023 from 0.3 to 30 GHz. Without loss the line would be 40.3 ohm and
* 6.5 ps/mm. The internal inductance of the skin branches raises both in band, to 59 ohm and 7.8 ps/mm
* (group delay) at 2 GHz and to 49 ohm and 7.1 ps/mm at 10 GHz.
.param series_r = 468.4m
.param series_l = 182p
.param skin_r1 = 567.1m skin_l1 = 415.4p
.param skin_r2 = 1.904 skin_l2 = 162.4p
.param skin_r3 = 5.345 skin_l3 = 54.55p
.param skin_r4 = 35.38 skin_l4 = 30.24p
.param shunt_c = 106.6f
.param loss_c1 = 4.667f loss_r1 = 54.05k
.param loss_c2 = 4.667f loss_r2 = 2.152k
.param pad_c = 200f

* PADS AND END SHUNTS
* The end nodes carry half a section's shunt, which makes the ladder a chain of symmetric pi sections.
cpad_near near 0 {pad_c}
c_near near 0 {shunt_c/2}
closs1_near near near_d1 {loss_c1/2}
rloss1_near near_d1 0 {2*loss_r1}
closs2_near near near_d2 {loss_c2/2}
rloss2_near near_d2 0 {2*loss_r2}
cpad_far far 0 {pad_c}
c_far far 0 {shunt_c/2}
closs1_far far far_d1 {loss_c1/2}
rloss1_far far_d1 0 {2*loss_r1}
closs2_far far far_d2 {loss_c2/2}
rloss2_far far_d2 0 {2*loss_r2}

* SECTIONS
r1 near n1_r {series_r}
l1 n1_r n1_l {series_l}
rskin1_1 n1_l n1_s1 {skin_r1}
lskin1_1 n1_l n1_s1 {skin_l1}
rskin2_1 n1_s1 n1_s2 {skin_r2}
lskin2_1 n1_s1 n1_s2 {skin_l2}
rskin3_1 n1_s2 n1_s3 {skin_r3}
lskin3_1 n1_s2 n1_s3 {skin_l3}
rskin4_1 n1_s3 n1 {skin_r4}
lskin4_1 n1_s3 n1 {skin_l4}
c1 n1 0 {shunt_c}
closs1_1 n1 n1_d1 {loss_c1}
rloss1_1 n1_d1 0 {loss_r1}
closs2_1 n1 n1_d2 {loss_c2}
rloss2_1 n1_d2 0 {loss_r2}

r2 n1 n2_r {series_r}
l2 n2_r n2_l {series_l}
rskin1_2 n2_l n2_s1 {skin_r1}
lskin1_2 n2_l n2_s1 {skin_l1}
rskin2_2 n2_s1 n2_s2 {skin_r2}
lskin2_2 n2_s1 n2_s2 {skin_l2}
rskin3_2 n2_s2 n2_s3 {skin_r3}
lskin3_2 n2_s2 n2_s3 {skin_l3}
rskin4_2 n2_s3 n2 {skin_r4}
lskin4_2 n2_s3 n2 {skin_l4}
c2 n2 0 {shunt_c}
closs1_2 n2 n2_d1 {loss_c1}
rloss1_2 n2_d1 0 {loss_r1}
closs2_2 n2 n2_d2 {loss_c2}
rloss2_2 n2_d2 0 {loss_r2}

r3 n2 n3_r {series_r}
l3 n3_r n3_l {series_l}
rskin1_3 n3_l n3_s1 {skin_r1}
lskin1_3 n3_l n3_s1 {skin_l1}
rskin2_3 n3_s1 n3_s2 {skin_r2}
lskin2_3 n3_s1 n3_s2 {skin_l2}
rskin3_3 n3_s2 n3_s3 {skin_r3}
lskin3_3 n3_s2 n3_s3 {skin_l3}
rskin4_3 n3_s3 n3 {skin_r4}
lskin4_3 n3_s3 n3 {skin_l4}
c3 n3 0 {shunt_c}
closs1_3 n3 n3_d1 {loss_c1}
rloss1_3 n3_d1 0 {loss_r1}
closs2_3 n3 n3_d2 {loss_c2}
rloss2_3 n3_d2 0 {loss_r2}

r4 n3 n4_r {series_r}
l4 n4_r n4_l {series_l}
rskin1_4 n4_l n4_s1 {skin_r1}
lskin1_4 n4_l n4_s1 {skin_l1}
rskin2_4 n4_s1 n4_s2 {skin_r2}
lskin2_4 n4_s1 n4_s2 {skin_l2}
rskin3_4 n4_s2 n4_s3 {skin_r3}
lskin3_4 n4_s2 n4_s3 {skin_l3}
rskin4_4 n4_s3 n4 {skin_r4}
lskin4_4 n4_s3 n4 {skin_l4}
c4 n4 0 {shunt_c}
closs1_4 n4 n4_d1 {loss_c1}
rloss1_4 n4_d1 0 {loss_r1}
closs2_4 n4 n4_d2 {loss_c2}
rloss2_4 n4_d2 0 {loss_r2}

r5 n4 n5_r {series_r}
l5 n5_r n5_l {series_l}
rskin1_5 n5_l n5_s1 {skin_r1}
lskin1_5 n5_l n5_s1 {skin_l1}
rskin2_5 n5_s1 n5_s2 {skin_r2}
lskin2_5 n5_s1 n5_s2 {skin_l2}
rskin3_5 n5_s2 n5_s3 {skin_r3}
lskin3_5 n5_s2 n5_s3 {skin_l3}
rskin4_5 n5_s3 n5 {skin_r4}
lskin4_5 n5_s3 n5 {skin_l4}
c5 n5 0 {shunt_c}
closs1_5 n5 n5_d1 {loss_c1}
rloss1_5 n5_d1 0 {loss_r1}
closs2_5 n5 n5_d2 {loss_c2}
rloss2_5 n5_d2 0 {loss_r2}

r6 n5 n6_r {series_r}
l6 n6_r n6_l {series_l}
rskin1_6 n6_l n6_s1 {skin_r1}
lskin1_6 n6_l n6_s1 {skin_l1}
rskin2_6 n6_s1 n6_s2 {skin_r2}
lskin2_6 n6_s1 n6_s2 {skin_l2}
rskin3_6 n6_s2 n6_s3 {skin_r3}
lskin3_6 n6_s2 n6_s3 {skin_l3}
rskin4_6 n6_s3 n6 {skin_r4}
lskin4_6 n6_s3 n6 {skin_l4}
c6 n6 0 {shunt_c}
closs1_6 n6 n6_d1 {loss_c1}
rloss1_6 n6_d1 0 {loss_r1}
closs2_6 n6 n6_d2 {loss_c2}
rloss2_6 n6_d2 0 {loss_r2}

r7 n6 n7_r {series_r}
l7 n7_r n7_l {series_l}
rskin1_7 n7_l n7_s1 {skin_r1}
lskin1_7 n7_l n7_s1 {skin_l1}
rskin2_7 n7_s1 n7_s2 {skin_r2}
lskin2_7 n7_s1 n7_s2 {skin_l2}
rskin3_7 n7_s2 n7_s3 {skin_r3}
lskin3_7 n7_s2 n7_s3 {skin_l3}
rskin4_7 n7_s3 n7 {skin_r4}
lskin4_7 n7_s3 n7 {skin_l4}
c7 n7 0 {shunt_c}
closs1_7 n7 n7_d1 {loss_c1}
rloss1_7 n7_d1 0 {loss_r1}
closs2_7 n7 n7_d2 {loss_c2}
rloss2_7 n7_d2 0 {loss_r2}

r8 n7 n8_r {series_r}
l8 n8_r n8_l {series_l}
rskin1_8 n8_l n8_s1 {skin_r1}
lskin1_8 n8_l n8_s1 {skin_l1}
rskin2_8 n8_s1 n8_s2 {skin_r2}
lskin2_8 n8_s1 n8_s2 {skin_l2}
rskin3_8 n8_s2 n8_s3 {skin_r3}
lskin3_8 n8_s2 n8_s3 {skin_l3}
rskin4_8 n8_s3 n8 {skin_r4}
lskin4_8 n8_s3 n8 {skin_l4}
c8 n8 0 {shunt_c}
closs1_8 n8 n8_d1 {loss_c1}
rloss1_8 n8_d1 0 {loss_r1}
closs2_8 n8 n8_d2 {loss_c2}
rloss2_8 n8_d2 0 {loss_r2}

r9 n8 n9_r {series_r}
l9 n9_r n9_l {series_l}
rskin1_9 n9_l n9_s1 {skin_r1}
lskin1_9 n9_l n9_s1 {skin_l1}
rskin2_9 n9_s1 n9_s2 {skin_r2}
lskin2_9 n9_s1 n9_s2 {skin_l2}
rskin3_9 n9_s2 n9_s3 {skin_r3}
lskin3_9 n9_s2 n9_s3 {skin_l3}
rskin4_9 n9_s3 n9 {skin_r4}
lskin4_9 n9_s3 n9 {skin_l4}
c9 n9 0 {shunt_c}
closs1_9 n9 n9_d1 {loss_c1}
rloss1_9 n9_d1 0 {loss_r1}
closs2_9 n9 n9_d2 {loss_c2}
rloss2_9 n9_d2 0 {loss_r2}

r10 n9 n10_r {series_r}
l10 n10_r n10_l {series_l}
rskin1_10 n10_l n10_s1 {skin_r1}
lskin1_10 n10_l n10_s1 {skin_l1}
rskin2_10 n10_s1 n10_s2 {skin_r2}
lskin2_10 n10_s1 n10_s2 {skin_l2}
rskin3_10 n10_s2 n10_s3 {skin_r3}
lskin3_10 n10_s2 n10_s3 {skin_l3}
rskin4_10 n10_s3 n10 {skin_r4}
lskin4_10 n10_s3 n10 {skin_l4}
c10 n10 0 {shunt_c}
closs1_10 n10 n10_d1 {loss_c1}
rloss1_10 n10_d1 0 {loss_r1}
closs2_10 n10 n10_d2 {loss_c2}
rloss2_10 n10_d2 0 {loss_r2}

r11 n10 n11_r {series_r}
l11 n11_r n11_l {series_l}
rskin1_11 n11_l n11_s1 {skin_r1}
lskin1_11 n11_l n11_s1 {skin_l1}
rskin2_11 n11_s1 n11_s2 {skin_r2}
lskin2_11 n11_s1 n11_s2 {skin_l2}
rskin3_11 n11_s2 n11_s3 {skin_r3}
lskin3_11 n11_s2 n11_s3 {skin_l3}
rskin4_11 n11_s3 n11 {skin_r4}
lskin4_11 n11_s3 n11 {skin_l4}
c11 n11 0 {shunt_c}
closs1_11 n11 n11_d1 {loss_c1}
rloss1_11 n11_d1 0 {loss_r1}
closs2_11 n11 n11_d2 {loss_c2}
rloss2_11 n11_d2 0 {loss_r2}

r12 n11 n12_r {series_r}
l12 n12_r n12_l {series_l}
rskin1_12 n12_l n12_s1 {skin_r1}
lskin1_12 n12_l n12_s1 {skin_l1}
rskin2_12 n12_s1 n12_s2 {skin_r2}
lskin2_12 n12_s1 n12_s2 {skin_l2}
rskin3_12 n12_s2 n12_s3 {skin_r3}
lskin3_12 n12_s2 n12_s3 {skin_l3}
rskin4_12 n12_s3 n12 {skin_r4}
lskin4_12 n12_s3 n12 {skin_l4}
c12 n12 0 {shunt_c}
closs1_12 n12 n12_d1 {loss_c1}
rloss1_12 n12_d1 0 {loss_r1}
closs2_12 n12 n12_d2 {loss_c2}
rloss2_12 n12_d2 0 {loss_r2}

r13 n12 n13_r {series_r}
l13 n13_r n13_l {series_l}
rskin1_13 n13_l n13_s1 {skin_r1}
lskin1_13 n13_l n13_s1 {skin_l1}
rskin2_13 n13_s1 n13_s2 {skin_r2}
lskin2_13 n13_s1 n13_s2 {skin_l2}
rskin3_13 n13_s2 n13_s3 {skin_r3}
lskin3_13 n13_s2 n13_s3 {skin_l3}
rskin4_13 n13_s3 n13 {skin_r4}
lskin4_13 n13_s3 n13 {skin_l4}
c13 n13 0 {shunt_c}
closs1_13 n13 n13_d1 {loss_c1}
rloss1_13 n13_d1 0 {loss_r1}
closs2_13 n13 n13_d2 {loss_c2}
rloss2_13 n13_d2 0 {loss_r2}

r14 n13 n14_r {series_r}
l14 n14_r n14_l {series_l}
rskin1_14 n14_l n14_s1 {skin_r1}
lskin1_14 n14_l n14_s1 {skin_l1}
rskin2_14 n14_s1 n14_s2 {skin_r2}
lskin2_14 n14_s1 n14_s2 {skin_l2}
rskin3_14 n14_s2 n14_s3 {skin_r3}
lskin3_14 n14_s2 n14_s3 {skin_l3}
rskin4_14 n14_s3 n14 {skin_r4}
lskin4_14 n14_s3 n14 {skin_l4}
c14 n14 0 {shunt_c}
closs1_14 n14 n14_d1 {loss_c1}
rloss1_14 n14_d1 0 {loss_r1}
closs2_14 n14 n14_d2 {loss_c2}
rloss2_14 n14_d2 0 {loss_r2}

r15 n14 n15_r {series_r}
l15 n15_r n15_l {series_l}
rskin1_15 n15_l n15_s1 {skin_r1}
lskin1_15 n15_l n15_s1 {skin_l1}
rskin2_15 n15_s1 n15_s2 {skin_r2}
lskin2_15 n15_s1 n15_s2 {skin_l2}
rskin3_15 n15_s2 n15_s3 {skin_r3}
lskin3_15 n15_s2 n15_s3 {skin_l3}
rskin4_15 n15_s3 n15 {skin_r4}
lskin4_15 n15_s3 n15 {skin_l4}
c15 n15 0 {shunt_c}
closs1_15 n15 n15_d1 {loss_c1}
rloss1_15 n15_d1 0 {loss_r1}
closs2_15 n15 n15_d2 {loss_c2}
rloss2_15 n15_d2 0 {loss_r2}

r16 n15 n16_r {series_r}
l16 n16_r n16_l {series_l}
rskin1_16 n16_l n16_s1 {skin_r1}
lskin1_16 n16_l n16_s1 {skin_l1}
rskin2_16 n16_s1 n16_s2 {skin_r2}
lskin2_16 n16_s1 n16_s2 {skin_l2}
rskin3_16 n16_s2 n16_s3 {skin_r3}
lskin3_16 n16_s2 n16_s3 {skin_l3}
rskin4_16 n16_s3 n16 {skin_r4}
lskin4_16 n16_s3 n16 {skin_l4}
c16 n16 0 {shunt_c}
closs1_16 n16 n16_d1 {loss_c1}
rloss1_16 n16_d1 0 {loss_r1}
closs2_16 n16 n16_d2 {loss_c2}
rloss2_16 n16_d2 0 {loss_r2}

r17 n16 n17_r {series_r}
l17 n17_r n17_l {series_l}
rskin1_17 n17_l n17_s1 {skin_r1}
lskin1_17 n17_l n17_s1 {skin_l1}
rskin2_17 n17_s1 n17_s2 {skin_r2}
lskin2_17 n17_s1 n17_s2 {skin_l2}
rskin3_17 n17_s2 n17_s3 {skin_r3}
lskin3_17 n17_s2 n17_s3 {skin_l3}
rskin4_17 n17_s3 n17 {skin_r4}
lskin4_17 n17_s3 n17 {skin_l4}
c17 n17 0 {shunt_c}
closs1_17 n17 n17_d1 {loss_c1}
rloss1_17 n17_d1 0 {loss_r1}
closs2_17 n17 n17_d2 {loss_c2}
rloss2_17 n17_d2 0 {loss_r2}

r18 n17 n18_r {series_r}
l18 n18_r n18_l {series_l}
rskin1_18 n18_l n18_s1 {skin_r1}
lskin1_18 n18_l n18_s1 {skin_l1}
rskin2_18 n18_s1 n18_s2 {skin_r2}
lskin2_18 n18_s1 n18_s2 {skin_l2}
rskin3_18 n18_s2 n18_s3 {skin_r3}
lskin3_18 n18_s2 n18_s3 {skin_l3}
rskin4_18 n18_s3 n18 {skin_r4}
lskin4_18 n18_s3 n18 {skin_l4}
c18 n18 0 {shunt_c}
closs1_18 n18 n18_d1 {loss_c1}
rloss1_18 n18_d1 0 {loss_r1}
closs2_18 n18 n18_d2 {loss_c2}
rloss2_18 n18_d2 0 {loss_r2}

r19 n18 n19_r {series_r}
l19 n19_r n19_l {series_l}
rskin1_19 n19_l n19_s1 {skin_r1}
lskin1_19 n19_l n19_s1 {skin_l1}
rskin2_19 n19_s1 n19_s2 {skin_r2}
lskin2_19 n19_s1 n19_s2 {skin_l2}
rskin3_19 n19_s2 n19_s3 {skin_r3}
lskin3_19 n19_s2 n19_s3 {skin_l3}
rskin4_19 n19_s3 n19 {skin_r4}
lskin4_19 n19_s3 n19 {skin_l4}
c19 n19 0 {shunt_c}
closs1_19 n19 n19_d1 {loss_c1}
rloss1_19 n19_d1 0 {loss_r1}
closs2_19 n19 n19_d2 {loss_c2}
rloss2_19 n19_d2 0 {loss_r2}

r20 n19 n20_r {series_r}
l20 n20_r n20_l {series_l}
rskin1_20 n20_l n20_s1 {skin_r1}
lskin1_20 n20_l n20_s1 {skin_l1}
rskin2_20 n20_s1 n20_s2 {skin_r2}
lskin2_20 n20_s1 n20_s2 {skin_l2}
rskin3_20 n20_s2 n20_s3 {skin_r3}
lskin3_20 n20_s2 n20_s3 {skin_l3}
rskin4_20 n20_s3 n20 {skin_r4}
lskin4_20 n20_s3 n20 {skin_l4}
c20 n20 0 {shunt_c}
closs1_20 n20 n20_d1 {loss_c1}
rloss1_20 n20_d1 0 {loss_r1}
closs2_20 n20 n20_d2 {loss_c2}
rloss2_20 n20_d2 0 {loss_r2}

r21 n20 n21_r {series_r}
l21 n21_r n21_l {series_l}
rskin1_21 n21_l n21_s1 {skin_r1}
lskin1_21 n21_l n21_s1 {skin_l1}
rskin2_21 n21_s1 n21_s2 {skin_r2}
lskin2_21 n21_s1 n21_s2 {skin_l2}
rskin3_21 n21_s2 n21_s3 {skin_r3}
lskin3_21 n21_s2 n21_s3 {skin_l3}
rskin4_21 n21_s3 n21 {skin_r4}
lskin4_21 n21_s3 n21 {skin_l4}
c21 n21 0 {shunt_c}
closs1_21 n21 n21_d1 {loss_c1}
rloss1_21 n21_d1 0 {loss_r1}
closs2_21 n21 n21_d2 {loss_c2}
rloss2_21 n21_d2 0 {loss_r2}

r22 n21 n22_r {series_r}
l22 n22_r n22_l {series_l}
rskin1_22 n22_l n22_s1 {skin_r1}
lskin1_22 n22_l n22_s1 {skin_l1}
rskin2_22 n22_s1 n22_s2 {skin_r2}
lskin2_22 n22_s1 n22_s2 {skin_l2}
rskin3_22 n22_s2 n22_s3 {skin_r3}
lskin3_22 n22_s2 n22_s3 {skin_l3}
rskin4_22 n22_s3 n22 {skin_r4}
lskin4_22 n22_s3 n22 {skin_l4}
c22 n22 0 {shunt_c}
closs1_22 n22 n22_d1 {loss_c1}
rloss1_22 n22_d1 0 {loss_r1}
closs2_22 n22 n22_d2 {loss_c2}
rloss2_22 n22_d2 0 {loss_r2}

r23 n22 n23_r {series_r}
l23 n23_r n23_l {series_l}
rskin1_23 n23_l n23_s1 {skin_r1}
lskin1_23 n23_l n23_s1 {skin_l1}
rskin2_23 n23_s1 n23_s2 {skin_r2}
lskin2_23 n23_s1 n23_s2 {skin_l2}
rskin3_23 n23_s2 n23_s3 {skin_r3}
lskin3_23 n23_s2 n23_s3 {skin_l3}
rskin4_23 n23_s3 n23 {skin_r4}
lskin4_23 n23_s3 n23 {skin_l4}
c23 n23 0 {shunt_c}
closs1_23 n23 n23_d1 {loss_c1}
rloss1_23 n23_d1 0 {loss_r1}
closs2_23 n23 n23_d2 {loss_c2}
rloss2_23 n23_d2 0 {loss_r2}

r24 n23 n24_r {series_r}
l24 n24_r n24_l {series_l}
rskin1_24 n24_l n24_s1 {skin_r1}
lskin1_24 n24_l n24_s1 {skin_l1}
rskin2_24 n24_s1 n24_s2 {skin_r2}
lskin2_24 n24_s1 n24_s2 {skin_l2}
rskin3_24 n24_s2 n24_s3 {skin_r3}
lskin3_24 n24_s2 n24_s3 {skin_l3}
rskin4_24 n24_s3 n24 {skin_r4}
lskin4_24 n24_s3 n24 {skin_l4}
c24 n24 0 {shunt_c}
closs1_24 n24 n24_d1 {loss_c1}
rloss1_24 n24_d1 0 {loss_r1}
closs2_24 n24 n24_d2 {loss_c2}
rloss2_24 n24_d2 0 {loss_r2}

r25 n24 n25_r {series_r}
l25 n25_r n25_l {series_l}
rskin1_25 n25_l n25_s1 {skin_r1}
lskin1_25 n25_l n25_s1 {skin_l1}
rskin2_25 n25_s1 n25_s2 {skin_r2}
lskin2_25 n25_s1 n25_s2 {skin_l2}
rskin3_25 n25_s2 n25_s3 {skin_r3}
lskin3_25 n25_s2 n25_s3 {skin_l3}
rskin4_25 n25_s3 n25 {skin_r4}
lskin4_25 n25_s3 n25 {skin_l4}
c25 n25 0 {shunt_c}
closs1_25 n25 n25_d1 {loss_c1}
rloss1_25 n25_d1 0 {loss_r1}
closs2_25 n25 n25_d2 {loss_c2}
rloss2_25 n25_d2 0 {loss_r2}

r26 n25 n26_r {series_r}
l26 n26_r n26_l {series_l}
rskin1_26 n26_l n26_s1 {skin_r1}
lskin1_26 n26_l n26_s1 {skin_l1}
rskin2_26 n26_s1 n26_s2 {skin_r2}
lskin2_26 n26_s1 n26_s2 {skin_l2}
rskin3_26 n26_s2 n26_s3 {skin_r3}
lskin3_26 n26_s2 n26_s3 {skin_l3}
rskin4_26 n26_s3 n26 {skin_r4}
lskin4_26 n26_s3 n26 {skin_l4}
c26 n26 0 {shunt_c}
closs1_26 n26 n26_d1 {loss_c1}
rloss1_26 n26_d1 0 {loss_r1}
closs2_26 n26 n26_d2 {loss_c2}
rloss2_26 n26_d2 0 {loss_r2}

r27 n26 n27_r {series_r}
l27 n27_r n27_l {series_l}
rskin1_27 n27_l n27_s1 {skin_r1}
lskin1_27 n27_l n27_s1 {skin_l1}
rskin2_27 n27_s1 n27_s2 {skin_r2}
lskin2_27 n27_s1 n27_s2 {skin_l2}
rskin3_27 n27_s2 n27_s3 {skin_r3}
lskin3_27 n27_s2 n27_s3 {skin_l3}
rskin4_27 n27_s3 n27 {skin_r4}
lskin4_27 n27_s3 n27 {skin_l4}
c27 n27 0 {shunt_c}
closs1_27 n27 n27_d1 {loss_c1}
rloss1_27 n27_d1 0 {loss_r1}
closs2_27 n27 n27_d2 {loss_c2}
rloss2_27 n27_d2 0 {loss_r2}

r28 n27 n28_r {series_r}
l28 n28_r n28_l {series_l}
rskin1_28 n28_l n28_s1 {skin_r1}
lskin1_28 n28_l n28_s1 {skin_l1}
rskin2_28 n28_s1 n28_s2 {skin_r2}
lskin2_28 n28_s1 n28_s2 {skin_l2}
rskin3_28 n28_s2 n28_s3 {skin_r3}
lskin3_28 n28_s2 n28_s3 {skin_l3}
rskin4_28 n28_s3 n28 {skin_r4}
lskin4_28 n28_s3 n28 {skin_l4}
c28 n28 0 {shunt_c}
closs1_28 n28 n28_d1 {loss_c1}
rloss1_28 n28_d1 0 {loss_r1}
closs2_28 n28 n28_d2 {loss_c2}
rloss2_28 n28_d2 0 {loss_r2}

r29 n28 n29_r {series_r}
l29 n29_r n29_l {series_l}
rskin1_29 n29_l n29_s1 {skin_r1}
lskin1_29 n29_l n29_s1 {skin_l1}
rskin2_29 n29_s1 n29_s2 {skin_r2}
lskin2_29 n29_s1 n29_s2 {skin_l2}
rskin3_29 n29_s2 n29_s3 {skin_r3}
lskin3_29 n29_s2 n29_s3 {skin_l3}
rskin4_29 n29_s3 n29 {skin_r4}
lskin4_29 n29_s3 n29 {skin_l4}
c29 n29 0 {shunt_c}
closs1_29 n29 n29_d1 {loss_c1}
rloss1_29 n29_d1 0 {loss_r1}
closs2_29 n29 n29_d2 {loss_c2}
rloss2_29 n29_d2 0 {loss_r2}

r30 n29 n30_r {series_r}
l30 n30_r n30_l {series_l}
rskin1_30 n30_l n30_s1 {skin_r1}
lskin1_30 n30_l n30_s1 {skin_l1}
rskin2_30 n30_s1 n30_s2 {skin_r2}
lskin2_30 n30_s1 n30_s2 {skin_l2}
rskin3_30 n30_s2 n30_s3 {skin_r3}
lskin3_30 n30_s2 n30_s3 {skin_l3}
rskin4_30 n30_s3 n30 {skin_r4}
lskin4_30 n30_s3 n30 {skin_l4}
c30 n30 0 {shunt_c}
closs1_30 n30 n30_d1 {loss_c1}
rloss1_30 n30_d1 0 {loss_r1}
closs2_30 n30 n30_d2 {loss_c2}
rloss2_30 n30_d2 0 {loss_r2}

r31 n30 n31_r {series_r}
l31 n31_r n31_l {series_l}
rskin1_31 n31_l n31_s1 {skin_r1}
lskin1_31 n31_l n31_s1 {skin_l1}
rskin2_31 n31_s1 n31_s2 {skin_r2}
lskin2_31 n31_s1 n31_s2 {skin_l2}
rskin3_31 n31_s2 n31_s3 {skin_r3}
lskin3_31 n31_s2 n31_s3 {skin_l3}
rskin4_31 n31_s3 n31 {skin_r4}
lskin4_31 n31_s3 n31 {skin_l4}
c31 n31 0 {shunt_c}
closs1_31 n31 n31_d1 {loss_c1}
rloss1_31 n31_d1 0 {loss_r1}
closs2_31 n31 n31_d2 {loss_c2}
rloss2_31 n31_d2 0 {loss_r2}

r32 n31 n32_r {series_r}
l32 n32_r n32_l {series_l}
rskin1_32 n32_l n32_s1 {skin_r1}
lskin1_32 n32_l n32_s1 {skin_l1}
rskin2_32 n32_s1 n32_s2 {skin_r2}
lskin2_32 n32_s1 n32_s2 {skin_l2}
rskin3_32 n32_s2 n32_s3 {skin_r3}
lskin3_32 n32_s2 n32_s3 {skin_l3}
rskin4_32 n32_s3 n32 {skin_r4}
lskin4_32 n32_s3 n32 {skin_l4}
c32 n32 0 {shunt_c}
closs1_32 n32 n32_d1 {loss_c1}
rloss1_32 n32_d1 0 {loss_r1}
closs2_32 n32 n32_d2 {loss_c2}
rloss2_32 n32_d2 0 {loss_r2}

r33 n32 n33_r {series_r}
l33 n33_r n33_l {series_l}
rskin1_33 n33_l n33_s1 {skin_r1}
lskin1_33 n33_l n33_s1 {skin_l1}
rskin2_33 n33_s1 n33_s2 {skin_r2}
lskin2_33 n33_s1 n33_s2 {skin_l2}
rskin3_33 n33_s2 n33_s3 {skin_r3}
lskin3_33 n33_s2 n33_s3 {skin_l3}
rskin4_33 n33_s3 n33 {skin_r4}
lskin4_33 n33_s3 n33 {skin_l4}
c33 n33 0 {shunt_c}
closs1_33 n33 n33_d1 {loss_c1}
rloss1_33 n33_d1 0 {loss_r1}
closs2_33 n33 n33_d2 {loss_c2}
rloss2_33 n33_d2 0 {loss_r2}

r34 n33 n34_r {series_r}
l34 n34_r n34_l {series_l}
rskin1_34 n34_l n34_s1 {skin_r1}
lskin1_34 n34_l n34_s1 {skin_l1}
rskin2_34 n34_s1 n34_s2 {skin_r2}
lskin2_34 n34_s1 n34_s2 {skin_l2}
rskin3_34 n34_s2 n34_s3 {skin_r3}
lskin3_34 n34_s2 n34_s3 {skin_l3}
rskin4_34 n34_s3 n34 {skin_r4}
lskin4_34 n34_s3 n34 {skin_l4}
c34 n34 0 {shunt_c}
closs1_34 n34 n34_d1 {loss_c1}
rloss1_34 n34_d1 0 {loss_r1}
closs2_34 n34 n34_d2 {loss_c2}
rloss2_34 n34_d2 0 {loss_r2}

r35 n34 n35_r {series_r}
l35 n35_r n35_l {series_l}
rskin1_35 n35_l n35_s1 {skin_r1}
lskin1_35 n35_l n35_s1 {skin_l1}
rskin2_35 n35_s1 n35_s2 {skin_r2}
lskin2_35 n35_s1 n35_s2 {skin_l2}
rskin3_35 n35_s2 n35_s3 {skin_r3}
lskin3_35 n35_s2 n35_s3 {skin_l3}
rskin4_35 n35_s3 n35 {skin_r4}
lskin4_35 n35_s3 n35 {skin_l4}
c35 n35 0 {shunt_c}
closs1_35 n35 n35_d1 {loss_c1}
rloss1_35 n35_d1 0 {loss_r1}
closs2_35 n35 n35_d2 {loss_c2}
rloss2_35 n35_d2 0 {loss_r2}

r36 n35 n36_r {series_r}
l36 n36_r n36_l {series_l}
rskin1_36 n36_l n36_s1 {skin_r1}
lskin1_36 n36_l n36_s1 {skin_l1}
rskin2_36 n36_s1 n36_s2 {skin_r2}
lskin2_36 n36_s1 n36_s2 {skin_l2}
rskin3_36 n36_s2 n36_s3 {skin_r3}
lskin3_36 n36_s2 n36_s3 {skin_l3}
rskin4_36 n36_s3 far {skin_r4}
lskin4_36 n36_s3 far {skin_l4}
.ends
