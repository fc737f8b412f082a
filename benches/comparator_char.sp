ct_comparator latency against overdrive and input slope

* SUPPLY AND BIAS
.param dv=0
vdd vdd 0 {vdd+dv}
vss vss 0 0
* The comparator's branch of the bias cell, as in the receiver. An ideal 20 uA into ibias made the
* comparator 2 ps faster than in the lane. The rest of the cell does not set this current, and with
* the whole cell in place each run took twice as long.
iiref vdd iref 20u
xrefdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefcopy pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefpdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xcomp ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* RISING CROSSINGS
* Each point sits 0.8 ns at minus its overdrive, passes zero at its slope and reaches its overdrive 150 ps
* after the crossing, holds 1.5 ns and falls back at 2 mV/ps. Within 100 ps of the crossing the ramp is
* straight, so the level 200 ps after the crossing is already the final overdrive. Overdrives 25, 50, 100,
* 200 and 400 mV (differential), slopes 0.5, 1, 2, 3 and 5 mV/ps, overdrive major. The source resistance is
* the CTLE's 730 ohm load, so the slope at the pins is measured, not assumed.
vcm cm 0 1.3
vsymp srcp cm pwl(
+ 0n -0.0125 1.05n -0.0125 1.95n -0.0125 2.05n 0.0125 3.65n 0.0125 3.675n -0.0125 3.725n -0.0125 4.65n -0.0125
+ 4.7n 0.0125 6.325n 0.0125 6.35n -0.0125 6.4n -0.0125 7.3375n -0.0125 7.3625n 0.0125 9n 0.0125 9.025n -0.0125
+ 9.075n -0.0125 10.0167n -0.0125 10.0333n 0.0125 11.675n 0.0125 11.7n -0.0125 11.75n -0.0125 12.695n -0.0125
+ 12.705n 0.0125 14.35n 0.0125 14.375n -0.0125 14.425n -0.0250 15.275n -0.0250 15.475n 0.0250 17.025n 0.0250
+ 17.075n -0.0250 17.125n -0.0250 18.025n -0.0250 18.125n 0.0250 19.725n 0.0250 19.775n -0.0250
+ 19.825n -0.0250 20.75n -0.0250 20.8n 0.0250 22.425n 0.0250 22.475n -0.0250 22.525n -0.0250 23.4583n -0.0250
+ 23.4917n 0.0250 25.125n 0.0250 25.175n -0.0250 25.225n -0.0250 26.165n -0.0250 26.185n 0.0250 27.825n 0.0250
+ 27.875n -0.0250 27.925n -0.0500 28.725n -0.0500 28.775n -0.0250 28.975n 0.0250 29.025n 0.0500 30.525n 0.0500
+ 30.625n -0.0500 30.675n -0.0500 31.525n -0.0500 31.725n 0.0500 33.275n 0.0500 33.375n -0.0500
+ 33.425n -0.0500 34.325n -0.0500 34.425n 0.0500 36.025n 0.0500 36.125n -0.0500 36.175n -0.0500
+ 37.0917n -0.0500 37.1583n 0.0500 38.775n 0.0500 38.875n -0.0500 38.925n -0.0500 39.855n -0.0500
+ 39.895n 0.0500 41.525n 0.0500 41.625n -0.0500 41.675n -0.1000 42.475n -0.1000 42.525n -0.0250 42.725n 0.0250
+ 42.775n 0.1000 44.275n 0.1000 44.475n -0.1000 44.525n -0.1000 45.325n -0.1000 45.375n -0.0500 45.575n 0.0500
+ 45.625n 0.1000 47.125n 0.1000 47.325n -0.1000 47.375n -0.1000 48.225n -0.1000 48.425n 0.1000 49.975n 0.1000
+ 50.175n -0.1000 50.225n -0.1000 51.1083n -0.1000 51.2417n 0.1000 52.825n 0.1000 53.025n -0.1000
+ 53.075n -0.1000 53.985n -0.1000 54.065n 0.1000 55.675n 0.1000 55.875n -0.1000 55.925n -0.2000
+ 56.725n -0.2000 56.775n -0.0250 56.975n 0.0250 57.025n 0.2000 58.525n 0.2000 58.925n -0.2000 58.975n -0.2000
+ 59.775n -0.2000 59.825n -0.0500 60.025n 0.0500 60.075n 0.2000 61.575n 0.2000 61.975n -0.2000 62.025n -0.2000
+ 62.825n -0.2000 62.875n -0.1000 63.075n 0.1000 63.125n 0.2000 64.625n 0.2000 65.025n -0.2000 65.075n -0.2000
+ 65.875n -0.2000 65.925n -0.1500 66.125n 0.1500 66.175n 0.2000 67.675n 0.2000 68.075n -0.2000 68.125n -0.2000
+ 68.995n -0.2000 69.155n 0.2000 70.725n 0.2000 71.125n -0.2000)
vsymn srcn cm pwl(
+ 0n 0.0125 1.05n 0.0125 1.95n 0.0125 2.05n -0.0125 3.65n -0.0125 3.675n 0.0125 3.725n 0.0125 4.65n 0.0125
+ 4.7n -0.0125 6.325n -0.0125 6.35n 0.0125 6.4n 0.0125 7.3375n 0.0125 7.3625n -0.0125 9n -0.0125 9.025n 0.0125
+ 9.075n 0.0125 10.0167n 0.0125 10.0333n -0.0125 11.675n -0.0125 11.7n 0.0125 11.75n 0.0125 12.695n 0.0125
+ 12.705n -0.0125 14.35n -0.0125 14.375n 0.0125 14.425n 0.0250 15.275n 0.0250 15.475n -0.0250 17.025n -0.0250
+ 17.075n 0.0250 17.125n 0.0250 18.025n 0.0250 18.125n -0.0250 19.725n -0.0250 19.775n 0.0250 19.825n 0.0250
+ 20.75n 0.0250 20.8n -0.0250 22.425n -0.0250 22.475n 0.0250 22.525n 0.0250 23.4583n 0.0250 23.4917n -0.0250
+ 25.125n -0.0250 25.175n 0.0250 25.225n 0.0250 26.165n 0.0250 26.185n -0.0250 27.825n -0.0250 27.875n 0.0250
+ 27.925n 0.0500 28.725n 0.0500 28.775n 0.0250 28.975n -0.0250 29.025n -0.0500 30.525n -0.0500 30.625n 0.0500
+ 30.675n 0.0500 31.525n 0.0500 31.725n -0.0500 33.275n -0.0500 33.375n 0.0500 33.425n 0.0500 34.325n 0.0500
+ 34.425n -0.0500 36.025n -0.0500 36.125n 0.0500 36.175n 0.0500 37.0917n 0.0500 37.1583n -0.0500
+ 38.775n -0.0500 38.875n 0.0500 38.925n 0.0500 39.855n 0.0500 39.895n -0.0500 41.525n -0.0500 41.625n 0.0500
+ 41.675n 0.1000 42.475n 0.1000 42.525n 0.0250 42.725n -0.0250 42.775n -0.1000 44.275n -0.1000 44.475n 0.1000
+ 44.525n 0.1000 45.325n 0.1000 45.375n 0.0500 45.575n -0.0500 45.625n -0.1000 47.125n -0.1000 47.325n 0.1000
+ 47.375n 0.1000 48.225n 0.1000 48.425n -0.1000 49.975n -0.1000 50.175n 0.1000 50.225n 0.1000 51.1083n 0.1000
+ 51.2417n -0.1000 52.825n -0.1000 53.025n 0.1000 53.075n 0.1000 53.985n 0.1000 54.065n -0.1000
+ 55.675n -0.1000 55.875n 0.1000 55.925n 0.2000 56.725n 0.2000 56.775n 0.0250 56.975n -0.0250 57.025n -0.2000
+ 58.525n -0.2000 58.925n 0.2000 58.975n 0.2000 59.775n 0.2000 59.825n 0.0500 60.025n -0.0500 60.075n -0.2000
+ 61.575n -0.2000 61.975n 0.2000 62.025n 0.2000 62.825n 0.2000 62.875n 0.1000 63.075n -0.1000 63.125n -0.2000
+ 64.625n -0.2000 65.025n 0.2000 65.075n 0.2000 65.875n 0.2000 65.925n 0.1500 66.125n -0.1500 66.175n -0.2000
+ 67.675n -0.2000 68.075n 0.2000 68.125n 0.2000 68.995n 0.2000 69.155n -0.2000 70.725n -0.2000 71.125n 0.2000)
rsrcp srcp inp 730
rsrcn srcn inn 730
* three latch inputs and their route on each side
clatchp inp 0 10f
clatchn inn 0 10f

* DEVICE UNDER TEST
xdut inp inn launch ibias vdd vss ct_comparator

* LAUNCH LOAD
cwire_launch launch vss 20f
* deserialiser clock buffer and word load window, divider clock buffer
xdes_clockn des_clock launch vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdes_clockp des_clock launch vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xdes_windown des_window launch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdes_windowp des_window launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdiv_clockn div_clock launch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdiv_clockp div_clock launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* launch inputs of the three slices, same gate widths as the launch catcher
* The 100 fF is about go_b's load, so the output falls as slowly as go_b and draws as little Miller
* charge from the launch edge. A real slice in place of one of them moved the latency by 0.13 ps.
xother1n other1 launch vss vss sky130_fd_pr__nfet_01v8 w=12.42 l=0.15 ad=3.6018 as=3.6018 pd=25.42 ps=25.42
xother1p other1 launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgo_b1 other1 vss 100f
xother2n other2 launch vss vss sky130_fd_pr__nfet_01v8 w=12.42 l=0.15 ad=3.6018 as=3.6018 pd=25.42 ps=25.42
xother2p other2 launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgo_b2 other2 vss 100f
xother3n other3 launch vss vss sky130_fd_pr__nfet_01v8 w=12.42 l=0.15 ad=3.6018 as=3.6018 pd=25.42 ps=25.42
xother3p other3 launch vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgo_b3 other3 vss 100f

* NOMINAL SUPPLY, THEN 20 MV UP AND DOWN
* The two supply runs give only a difference, so they take a 10 ps step limit. Against 5 ps it halves
* their time and moved the supply figure by 1.3 % at tt.
.control
save v(inp) v(inn) v(launch) v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p 72.0n 0 5p
wrdata comparator_char.txt v(inp) v(inn) v(launch) v(vdd)
destroy all
alterparam dv = 0.02
reset
tran 1p 72.0n 0 10p
wrdata comparator_char_up.txt v(inp) v(inn) v(launch) v(vdd)
destroy all
alterparam dv = -0.02
reset
tran 1p 72.0n 0 10p
wrdata comparator_char_down.txt v(inp) v(inn) v(launch) v(vdd)
.endc

.end
