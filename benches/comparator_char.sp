ct_comparator latency against overdrive and input slope

* SUPPLY AND BIAS
.param dv=0
vdd vdd 0 {vdd+dv}
vss vss 0 0
iib vdd ibias 20u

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
* three delay-line input stages, the ten flip-flop clock inputs as one inverter, and the route
xtapn1 tap1 launch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapp1 tap1 launch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtapn2 tap2 launch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapp2 tap2 launch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtapn3 tap3 launch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtapp3 tap3 launch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn clkb launch vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.1 as=1.1 pd=8.4 ps=8.4
xclkp clkb launch vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.2 as=2.2 pd=15.9 ps=15.9
croute launch 0 30f

* NOMINAL SUPPLY, THEN 20 MV UP AND DOWN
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
tran 1p 72.0n 0 5p
wrdata comparator_char_up.txt v(inp) v(inn) v(launch) v(vdd)
destroy all
alterparam dv = -0.02
reset
tran 1p 72.0n 0 5p
wrdata comparator_char_down.txt v(inp) v(inn) v(launch) v(vdd)
.endc

.end
