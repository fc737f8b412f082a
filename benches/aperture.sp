lira-edge tap aperture sweep
* params set ahead of this deck: code_value (0 to 127), t_expected_ns (sampling delay D at that code)
.param sweep_start_ps=-60 sweep_step_ps=5

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
iiref vdd iref 20u
xbias iref vdd vss ibias_ctle ibias_comp ibias_tap1 ibias_tap2 ibias_tap3 bias
* stands in for the ctle bias diode
xctle_diode ibias_ctle ibias_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE BITS
vcode6 code6 0 {vdd*(floor(code_value/64)-2*floor(code_value/128))}
vcode5 code5 0 {vdd*(floor(code_value/32)-2*floor(code_value/64))}
vcode4 code4 0 {vdd*(floor(code_value/16)-2*floor(code_value/32))}
vcode3 code3 0 {vdd*(floor(code_value/8)-2*floor(code_value/16))}
vcode2 code2 0 {vdd*(floor(code_value/4)-2*floor(code_value/8))}
vcode1 code1 0 {vdd*(floor(code_value/2)-2*floor(code_value/4))}
vcode0 code0 0 {vdd*(floor(code_value/1)-2*floor(code_value/2))}

* CTLE-LIKE INPUT
* Symbol k rises at 20 ns + k*4 ns and falls t_expected_ns + sweep_start_ps + k*sweep_step_ps later, so the
* falling crossing walks across the sampling instant over 41 symbols (-60 to +140 ps by default).
vstim_p stim_p 0 pwl(
+ 0 1.1
+ 19.95n 1.1 20.05n 1.5 {20n+t_expected_ns*1n+(sweep_start_ps+0*sweep_step_ps)*1p-50p} 1.5 {20n+t_expected_ns*1n+(sweep_start_ps+0*sweep_step_ps)*1p+50p} 1.1
+ 23.95n 1.1 24.05n 1.5 {24n+t_expected_ns*1n+(sweep_start_ps+1*sweep_step_ps)*1p-50p} 1.5 {24n+t_expected_ns*1n+(sweep_start_ps+1*sweep_step_ps)*1p+50p} 1.1
+ 27.95n 1.1 28.05n 1.5 {28n+t_expected_ns*1n+(sweep_start_ps+2*sweep_step_ps)*1p-50p} 1.5 {28n+t_expected_ns*1n+(sweep_start_ps+2*sweep_step_ps)*1p+50p} 1.1
+ 31.95n 1.1 32.05n 1.5 {32n+t_expected_ns*1n+(sweep_start_ps+3*sweep_step_ps)*1p-50p} 1.5 {32n+t_expected_ns*1n+(sweep_start_ps+3*sweep_step_ps)*1p+50p} 1.1
+ 35.95n 1.1 36.05n 1.5 {36n+t_expected_ns*1n+(sweep_start_ps+4*sweep_step_ps)*1p-50p} 1.5 {36n+t_expected_ns*1n+(sweep_start_ps+4*sweep_step_ps)*1p+50p} 1.1
+ 39.95n 1.1 40.05n 1.5 {40n+t_expected_ns*1n+(sweep_start_ps+5*sweep_step_ps)*1p-50p} 1.5 {40n+t_expected_ns*1n+(sweep_start_ps+5*sweep_step_ps)*1p+50p} 1.1
+ 43.95n 1.1 44.05n 1.5 {44n+t_expected_ns*1n+(sweep_start_ps+6*sweep_step_ps)*1p-50p} 1.5 {44n+t_expected_ns*1n+(sweep_start_ps+6*sweep_step_ps)*1p+50p} 1.1
+ 47.95n 1.1 48.05n 1.5 {48n+t_expected_ns*1n+(sweep_start_ps+7*sweep_step_ps)*1p-50p} 1.5 {48n+t_expected_ns*1n+(sweep_start_ps+7*sweep_step_ps)*1p+50p} 1.1
+ 51.95n 1.1 52.05n 1.5 {52n+t_expected_ns*1n+(sweep_start_ps+8*sweep_step_ps)*1p-50p} 1.5 {52n+t_expected_ns*1n+(sweep_start_ps+8*sweep_step_ps)*1p+50p} 1.1
+ 55.95n 1.1 56.05n 1.5 {56n+t_expected_ns*1n+(sweep_start_ps+9*sweep_step_ps)*1p-50p} 1.5 {56n+t_expected_ns*1n+(sweep_start_ps+9*sweep_step_ps)*1p+50p} 1.1
+ 59.95n 1.1 60.05n 1.5 {60n+t_expected_ns*1n+(sweep_start_ps+10*sweep_step_ps)*1p-50p} 1.5 {60n+t_expected_ns*1n+(sweep_start_ps+10*sweep_step_ps)*1p+50p} 1.1
+ 63.95n 1.1 64.05n 1.5 {64n+t_expected_ns*1n+(sweep_start_ps+11*sweep_step_ps)*1p-50p} 1.5 {64n+t_expected_ns*1n+(sweep_start_ps+11*sweep_step_ps)*1p+50p} 1.1
+ 67.95n 1.1 68.05n 1.5 {68n+t_expected_ns*1n+(sweep_start_ps+12*sweep_step_ps)*1p-50p} 1.5 {68n+t_expected_ns*1n+(sweep_start_ps+12*sweep_step_ps)*1p+50p} 1.1
+ 71.95n 1.1 72.05n 1.5 {72n+t_expected_ns*1n+(sweep_start_ps+13*sweep_step_ps)*1p-50p} 1.5 {72n+t_expected_ns*1n+(sweep_start_ps+13*sweep_step_ps)*1p+50p} 1.1
+ 75.95n 1.1 76.05n 1.5 {76n+t_expected_ns*1n+(sweep_start_ps+14*sweep_step_ps)*1p-50p} 1.5 {76n+t_expected_ns*1n+(sweep_start_ps+14*sweep_step_ps)*1p+50p} 1.1
+ 79.95n 1.1 80.05n 1.5 {80n+t_expected_ns*1n+(sweep_start_ps+15*sweep_step_ps)*1p-50p} 1.5 {80n+t_expected_ns*1n+(sweep_start_ps+15*sweep_step_ps)*1p+50p} 1.1
+ 83.95n 1.1 84.05n 1.5 {84n+t_expected_ns*1n+(sweep_start_ps+16*sweep_step_ps)*1p-50p} 1.5 {84n+t_expected_ns*1n+(sweep_start_ps+16*sweep_step_ps)*1p+50p} 1.1
+ 87.95n 1.1 88.05n 1.5 {88n+t_expected_ns*1n+(sweep_start_ps+17*sweep_step_ps)*1p-50p} 1.5 {88n+t_expected_ns*1n+(sweep_start_ps+17*sweep_step_ps)*1p+50p} 1.1
+ 91.95n 1.1 92.05n 1.5 {92n+t_expected_ns*1n+(sweep_start_ps+18*sweep_step_ps)*1p-50p} 1.5 {92n+t_expected_ns*1n+(sweep_start_ps+18*sweep_step_ps)*1p+50p} 1.1
+ 95.95n 1.1 96.05n 1.5 {96n+t_expected_ns*1n+(sweep_start_ps+19*sweep_step_ps)*1p-50p} 1.5 {96n+t_expected_ns*1n+(sweep_start_ps+19*sweep_step_ps)*1p+50p} 1.1
+ 99.95n 1.1 100.05n 1.5 {100n+t_expected_ns*1n+(sweep_start_ps+20*sweep_step_ps)*1p-50p} 1.5 {100n+t_expected_ns*1n+(sweep_start_ps+20*sweep_step_ps)*1p+50p} 1.1
+ 103.95n 1.1 104.05n 1.5 {104n+t_expected_ns*1n+(sweep_start_ps+21*sweep_step_ps)*1p-50p} 1.5 {104n+t_expected_ns*1n+(sweep_start_ps+21*sweep_step_ps)*1p+50p} 1.1
+ 107.95n 1.1 108.05n 1.5 {108n+t_expected_ns*1n+(sweep_start_ps+22*sweep_step_ps)*1p-50p} 1.5 {108n+t_expected_ns*1n+(sweep_start_ps+22*sweep_step_ps)*1p+50p} 1.1
+ 111.95n 1.1 112.05n 1.5 {112n+t_expected_ns*1n+(sweep_start_ps+23*sweep_step_ps)*1p-50p} 1.5 {112n+t_expected_ns*1n+(sweep_start_ps+23*sweep_step_ps)*1p+50p} 1.1
+ 115.95n 1.1 116.05n 1.5 {116n+t_expected_ns*1n+(sweep_start_ps+24*sweep_step_ps)*1p-50p} 1.5 {116n+t_expected_ns*1n+(sweep_start_ps+24*sweep_step_ps)*1p+50p} 1.1
+ 119.95n 1.1 120.05n 1.5 {120n+t_expected_ns*1n+(sweep_start_ps+25*sweep_step_ps)*1p-50p} 1.5 {120n+t_expected_ns*1n+(sweep_start_ps+25*sweep_step_ps)*1p+50p} 1.1
+ 123.95n 1.1 124.05n 1.5 {124n+t_expected_ns*1n+(sweep_start_ps+26*sweep_step_ps)*1p-50p} 1.5 {124n+t_expected_ns*1n+(sweep_start_ps+26*sweep_step_ps)*1p+50p} 1.1
+ 127.95n 1.1 128.05n 1.5 {128n+t_expected_ns*1n+(sweep_start_ps+27*sweep_step_ps)*1p-50p} 1.5 {128n+t_expected_ns*1n+(sweep_start_ps+27*sweep_step_ps)*1p+50p} 1.1
+ 131.95n 1.1 132.05n 1.5 {132n+t_expected_ns*1n+(sweep_start_ps+28*sweep_step_ps)*1p-50p} 1.5 {132n+t_expected_ns*1n+(sweep_start_ps+28*sweep_step_ps)*1p+50p} 1.1
+ 135.95n 1.1 136.05n 1.5 {136n+t_expected_ns*1n+(sweep_start_ps+29*sweep_step_ps)*1p-50p} 1.5 {136n+t_expected_ns*1n+(sweep_start_ps+29*sweep_step_ps)*1p+50p} 1.1
+ 139.95n 1.1 140.05n 1.5 {140n+t_expected_ns*1n+(sweep_start_ps+30*sweep_step_ps)*1p-50p} 1.5 {140n+t_expected_ns*1n+(sweep_start_ps+30*sweep_step_ps)*1p+50p} 1.1
+ 143.95n 1.1 144.05n 1.5 {144n+t_expected_ns*1n+(sweep_start_ps+31*sweep_step_ps)*1p-50p} 1.5 {144n+t_expected_ns*1n+(sweep_start_ps+31*sweep_step_ps)*1p+50p} 1.1
+ 147.95n 1.1 148.05n 1.5 {148n+t_expected_ns*1n+(sweep_start_ps+32*sweep_step_ps)*1p-50p} 1.5 {148n+t_expected_ns*1n+(sweep_start_ps+32*sweep_step_ps)*1p+50p} 1.1
+ 151.95n 1.1 152.05n 1.5 {152n+t_expected_ns*1n+(sweep_start_ps+33*sweep_step_ps)*1p-50p} 1.5 {152n+t_expected_ns*1n+(sweep_start_ps+33*sweep_step_ps)*1p+50p} 1.1
+ 155.95n 1.1 156.05n 1.5 {156n+t_expected_ns*1n+(sweep_start_ps+34*sweep_step_ps)*1p-50p} 1.5 {156n+t_expected_ns*1n+(sweep_start_ps+34*sweep_step_ps)*1p+50p} 1.1
+ 159.95n 1.1 160.05n 1.5 {160n+t_expected_ns*1n+(sweep_start_ps+35*sweep_step_ps)*1p-50p} 1.5 {160n+t_expected_ns*1n+(sweep_start_ps+35*sweep_step_ps)*1p+50p} 1.1
+ 163.95n 1.1 164.05n 1.5 {164n+t_expected_ns*1n+(sweep_start_ps+36*sweep_step_ps)*1p-50p} 1.5 {164n+t_expected_ns*1n+(sweep_start_ps+36*sweep_step_ps)*1p+50p} 1.1
+ 167.95n 1.1 168.05n 1.5 {168n+t_expected_ns*1n+(sweep_start_ps+37*sweep_step_ps)*1p-50p} 1.5 {168n+t_expected_ns*1n+(sweep_start_ps+37*sweep_step_ps)*1p+50p} 1.1
+ 171.95n 1.1 172.05n 1.5 {172n+t_expected_ns*1n+(sweep_start_ps+38*sweep_step_ps)*1p-50p} 1.5 {172n+t_expected_ns*1n+(sweep_start_ps+38*sweep_step_ps)*1p+50p} 1.1
+ 175.95n 1.1 176.05n 1.5 {176n+t_expected_ns*1n+(sweep_start_ps+39*sweep_step_ps)*1p-50p} 1.5 {176n+t_expected_ns*1n+(sweep_start_ps+39*sweep_step_ps)*1p+50p} 1.1
+ 179.95n 1.1 180.05n 1.5 {180n+t_expected_ns*1n+(sweep_start_ps+40*sweep_step_ps)*1p-50p} 1.5 {180n+t_expected_ns*1n+(sweep_start_ps+40*sweep_step_ps)*1p+50p} 1.1
+ )
vstim_n stim_n 0 pwl(
+ 0 1.5
+ 19.95n 1.5 20.05n 1.1 {20n+t_expected_ns*1n+(sweep_start_ps+0*sweep_step_ps)*1p-50p} 1.1 {20n+t_expected_ns*1n+(sweep_start_ps+0*sweep_step_ps)*1p+50p} 1.5
+ 23.95n 1.5 24.05n 1.1 {24n+t_expected_ns*1n+(sweep_start_ps+1*sweep_step_ps)*1p-50p} 1.1 {24n+t_expected_ns*1n+(sweep_start_ps+1*sweep_step_ps)*1p+50p} 1.5
+ 27.95n 1.5 28.05n 1.1 {28n+t_expected_ns*1n+(sweep_start_ps+2*sweep_step_ps)*1p-50p} 1.1 {28n+t_expected_ns*1n+(sweep_start_ps+2*sweep_step_ps)*1p+50p} 1.5
+ 31.95n 1.5 32.05n 1.1 {32n+t_expected_ns*1n+(sweep_start_ps+3*sweep_step_ps)*1p-50p} 1.1 {32n+t_expected_ns*1n+(sweep_start_ps+3*sweep_step_ps)*1p+50p} 1.5
+ 35.95n 1.5 36.05n 1.1 {36n+t_expected_ns*1n+(sweep_start_ps+4*sweep_step_ps)*1p-50p} 1.1 {36n+t_expected_ns*1n+(sweep_start_ps+4*sweep_step_ps)*1p+50p} 1.5
+ 39.95n 1.5 40.05n 1.1 {40n+t_expected_ns*1n+(sweep_start_ps+5*sweep_step_ps)*1p-50p} 1.1 {40n+t_expected_ns*1n+(sweep_start_ps+5*sweep_step_ps)*1p+50p} 1.5
+ 43.95n 1.5 44.05n 1.1 {44n+t_expected_ns*1n+(sweep_start_ps+6*sweep_step_ps)*1p-50p} 1.1 {44n+t_expected_ns*1n+(sweep_start_ps+6*sweep_step_ps)*1p+50p} 1.5
+ 47.95n 1.5 48.05n 1.1 {48n+t_expected_ns*1n+(sweep_start_ps+7*sweep_step_ps)*1p-50p} 1.1 {48n+t_expected_ns*1n+(sweep_start_ps+7*sweep_step_ps)*1p+50p} 1.5
+ 51.95n 1.5 52.05n 1.1 {52n+t_expected_ns*1n+(sweep_start_ps+8*sweep_step_ps)*1p-50p} 1.1 {52n+t_expected_ns*1n+(sweep_start_ps+8*sweep_step_ps)*1p+50p} 1.5
+ 55.95n 1.5 56.05n 1.1 {56n+t_expected_ns*1n+(sweep_start_ps+9*sweep_step_ps)*1p-50p} 1.1 {56n+t_expected_ns*1n+(sweep_start_ps+9*sweep_step_ps)*1p+50p} 1.5
+ 59.95n 1.5 60.05n 1.1 {60n+t_expected_ns*1n+(sweep_start_ps+10*sweep_step_ps)*1p-50p} 1.1 {60n+t_expected_ns*1n+(sweep_start_ps+10*sweep_step_ps)*1p+50p} 1.5
+ 63.95n 1.5 64.05n 1.1 {64n+t_expected_ns*1n+(sweep_start_ps+11*sweep_step_ps)*1p-50p} 1.1 {64n+t_expected_ns*1n+(sweep_start_ps+11*sweep_step_ps)*1p+50p} 1.5
+ 67.95n 1.5 68.05n 1.1 {68n+t_expected_ns*1n+(sweep_start_ps+12*sweep_step_ps)*1p-50p} 1.1 {68n+t_expected_ns*1n+(sweep_start_ps+12*sweep_step_ps)*1p+50p} 1.5
+ 71.95n 1.5 72.05n 1.1 {72n+t_expected_ns*1n+(sweep_start_ps+13*sweep_step_ps)*1p-50p} 1.1 {72n+t_expected_ns*1n+(sweep_start_ps+13*sweep_step_ps)*1p+50p} 1.5
+ 75.95n 1.5 76.05n 1.1 {76n+t_expected_ns*1n+(sweep_start_ps+14*sweep_step_ps)*1p-50p} 1.1 {76n+t_expected_ns*1n+(sweep_start_ps+14*sweep_step_ps)*1p+50p} 1.5
+ 79.95n 1.5 80.05n 1.1 {80n+t_expected_ns*1n+(sweep_start_ps+15*sweep_step_ps)*1p-50p} 1.1 {80n+t_expected_ns*1n+(sweep_start_ps+15*sweep_step_ps)*1p+50p} 1.5
+ 83.95n 1.5 84.05n 1.1 {84n+t_expected_ns*1n+(sweep_start_ps+16*sweep_step_ps)*1p-50p} 1.1 {84n+t_expected_ns*1n+(sweep_start_ps+16*sweep_step_ps)*1p+50p} 1.5
+ 87.95n 1.5 88.05n 1.1 {88n+t_expected_ns*1n+(sweep_start_ps+17*sweep_step_ps)*1p-50p} 1.1 {88n+t_expected_ns*1n+(sweep_start_ps+17*sweep_step_ps)*1p+50p} 1.5
+ 91.95n 1.5 92.05n 1.1 {92n+t_expected_ns*1n+(sweep_start_ps+18*sweep_step_ps)*1p-50p} 1.1 {92n+t_expected_ns*1n+(sweep_start_ps+18*sweep_step_ps)*1p+50p} 1.5
+ 95.95n 1.5 96.05n 1.1 {96n+t_expected_ns*1n+(sweep_start_ps+19*sweep_step_ps)*1p-50p} 1.1 {96n+t_expected_ns*1n+(sweep_start_ps+19*sweep_step_ps)*1p+50p} 1.5
+ 99.95n 1.5 100.05n 1.1 {100n+t_expected_ns*1n+(sweep_start_ps+20*sweep_step_ps)*1p-50p} 1.1 {100n+t_expected_ns*1n+(sweep_start_ps+20*sweep_step_ps)*1p+50p} 1.5
+ 103.95n 1.5 104.05n 1.1 {104n+t_expected_ns*1n+(sweep_start_ps+21*sweep_step_ps)*1p-50p} 1.1 {104n+t_expected_ns*1n+(sweep_start_ps+21*sweep_step_ps)*1p+50p} 1.5
+ 107.95n 1.5 108.05n 1.1 {108n+t_expected_ns*1n+(sweep_start_ps+22*sweep_step_ps)*1p-50p} 1.1 {108n+t_expected_ns*1n+(sweep_start_ps+22*sweep_step_ps)*1p+50p} 1.5
+ 111.95n 1.5 112.05n 1.1 {112n+t_expected_ns*1n+(sweep_start_ps+23*sweep_step_ps)*1p-50p} 1.1 {112n+t_expected_ns*1n+(sweep_start_ps+23*sweep_step_ps)*1p+50p} 1.5
+ 115.95n 1.5 116.05n 1.1 {116n+t_expected_ns*1n+(sweep_start_ps+24*sweep_step_ps)*1p-50p} 1.1 {116n+t_expected_ns*1n+(sweep_start_ps+24*sweep_step_ps)*1p+50p} 1.5
+ 119.95n 1.5 120.05n 1.1 {120n+t_expected_ns*1n+(sweep_start_ps+25*sweep_step_ps)*1p-50p} 1.1 {120n+t_expected_ns*1n+(sweep_start_ps+25*sweep_step_ps)*1p+50p} 1.5
+ 123.95n 1.5 124.05n 1.1 {124n+t_expected_ns*1n+(sweep_start_ps+26*sweep_step_ps)*1p-50p} 1.1 {124n+t_expected_ns*1n+(sweep_start_ps+26*sweep_step_ps)*1p+50p} 1.5
+ 127.95n 1.5 128.05n 1.1 {128n+t_expected_ns*1n+(sweep_start_ps+27*sweep_step_ps)*1p-50p} 1.1 {128n+t_expected_ns*1n+(sweep_start_ps+27*sweep_step_ps)*1p+50p} 1.5
+ 131.95n 1.5 132.05n 1.1 {132n+t_expected_ns*1n+(sweep_start_ps+28*sweep_step_ps)*1p-50p} 1.1 {132n+t_expected_ns*1n+(sweep_start_ps+28*sweep_step_ps)*1p+50p} 1.5
+ 135.95n 1.5 136.05n 1.1 {136n+t_expected_ns*1n+(sweep_start_ps+29*sweep_step_ps)*1p-50p} 1.1 {136n+t_expected_ns*1n+(sweep_start_ps+29*sweep_step_ps)*1p+50p} 1.5
+ 139.95n 1.5 140.05n 1.1 {140n+t_expected_ns*1n+(sweep_start_ps+30*sweep_step_ps)*1p-50p} 1.1 {140n+t_expected_ns*1n+(sweep_start_ps+30*sweep_step_ps)*1p+50p} 1.5
+ 143.95n 1.5 144.05n 1.1 {144n+t_expected_ns*1n+(sweep_start_ps+31*sweep_step_ps)*1p-50p} 1.1 {144n+t_expected_ns*1n+(sweep_start_ps+31*sweep_step_ps)*1p+50p} 1.5
+ 147.95n 1.5 148.05n 1.1 {148n+t_expected_ns*1n+(sweep_start_ps+32*sweep_step_ps)*1p-50p} 1.1 {148n+t_expected_ns*1n+(sweep_start_ps+32*sweep_step_ps)*1p+50p} 1.5
+ 151.95n 1.5 152.05n 1.1 {152n+t_expected_ns*1n+(sweep_start_ps+33*sweep_step_ps)*1p-50p} 1.1 {152n+t_expected_ns*1n+(sweep_start_ps+33*sweep_step_ps)*1p+50p} 1.5
+ 155.95n 1.5 156.05n 1.1 {156n+t_expected_ns*1n+(sweep_start_ps+34*sweep_step_ps)*1p-50p} 1.1 {156n+t_expected_ns*1n+(sweep_start_ps+34*sweep_step_ps)*1p+50p} 1.5
+ 159.95n 1.5 160.05n 1.1 {160n+t_expected_ns*1n+(sweep_start_ps+35*sweep_step_ps)*1p-50p} 1.1 {160n+t_expected_ns*1n+(sweep_start_ps+35*sweep_step_ps)*1p+50p} 1.5
+ 163.95n 1.5 164.05n 1.1 {164n+t_expected_ns*1n+(sweep_start_ps+36*sweep_step_ps)*1p-50p} 1.1 {164n+t_expected_ns*1n+(sweep_start_ps+36*sweep_step_ps)*1p+50p} 1.5
+ 167.95n 1.5 168.05n 1.1 {168n+t_expected_ns*1n+(sweep_start_ps+37*sweep_step_ps)*1p-50p} 1.1 {168n+t_expected_ns*1n+(sweep_start_ps+37*sweep_step_ps)*1p+50p} 1.5
+ 171.95n 1.5 172.05n 1.1 {172n+t_expected_ns*1n+(sweep_start_ps+38*sweep_step_ps)*1p-50p} 1.1 {172n+t_expected_ns*1n+(sweep_start_ps+38*sweep_step_ps)*1p+50p} 1.5
+ 175.95n 1.5 176.05n 1.1 {176n+t_expected_ns*1n+(sweep_start_ps+39*sweep_step_ps)*1p-50p} 1.1 {176n+t_expected_ns*1n+(sweep_start_ps+39*sweep_step_ps)*1p+50p} 1.5
+ 179.95n 1.5 180.05n 1.1 {180n+t_expected_ns*1n+(sweep_start_ps+40*sweep_step_ps)*1p-50p} 1.1 {180n+t_expected_ns*1n+(sweep_start_ps+40*sweep_step_ps)*1p+50p} 1.5
+ )
rsource_p stim_p inp 400
rsource_n stim_n inn 400
cwire_inp inp vss 15f
cwire_inn inn vss 15f

* COMPARATOR AND LAUNCH LOAD
xcomp inp inn launch ibias_comp vdd vss ct_comparator
cwire_launch launch vss 20f
* deserialiser and divider clock inputs
cclock_inputs launch vss 30f

* TAP SLICES
* The slice under test comes first. The other two sit at codes 42 and 85.
xtap1 launch inp inn code6 code5 code4 code3 code2 code1 code0 vss vss vss vss vss vss
+ dly t ibias_tap1 vdd vss tap_slice
xtap2 launch inp inn vss vdd vss vdd vss vdd vss vss vss vss vss vss vss
+ dly2 t2 ibias_tap2 vdd vss tap_slice
xtap3 launch inp inn vdd vss vdd vss vdd vss vdd vss vss vss vss vss vss
+ dly3 t3 ibias_tap3 vdd vss tap_slice

* OUTPUT LOADS
cprobe1 dly vss 3f
cprobe2 dly2 vss 3f
cprobe3 dly3 vss 3f
cdecoder1 t vss 5f
cdecoder2 t2 vss 5f
cdecoder3 t3 vss 5f

.control
save v(inp) v(inn) v(dly) v(t)
tran 10p 184n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata aperture_wave.txt v(inp) v(inn) v(dly) v(t)
.endc

.end
