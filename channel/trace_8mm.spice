.subckt trace_8mm near far
* LINE CONSTANTS
* Each of the 12 sections holds 666.7 um of line. The resistance is scaled to the loss the trace must
* show at 2 GHz, not taken from a cross-section, so it is well above that of a copper trace of this impedance.
* The skin branches fit Rdc*sqrt(1 + jf/50MHz) within 3 % from DC to 50 GHz, and the dielectric branches
* hold tan delta between 0.016 and 0.023 from 0.3 to 30 GHz. Without loss the line would be 40.3 ohm and
* 6.5 ps/mm. The internal inductance of the skin branches raises both in band, to 59 ohm and 7.8 ps/mm
* (group delay) at 2 GHz and to 49 ohm and 7.1 ps/mm at 10 GHz.
.param series_r = 449.7m
.param series_l = 174.7p
.param skin_r1 = 544.4m skin_l1 = 398.8p
.param skin_r2 = 1.828 skin_l2 = 155.9p
.param skin_r3 = 5.131 skin_l3 = 52.37p
.param skin_r4 = 33.97 skin_l4 = 29.03p
.param shunt_c = 102.4f
.param loss_c1 = 4.48f loss_r1 = 56.3k
.param loss_c2 = 4.48f loss_r2 = 2.241k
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
rskin4_12 n12_s3 far {skin_r4}
lskin4_12 n12_s3 far {skin_l4}
.ends
