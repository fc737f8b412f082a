ct_comparator transient: latency, data history, supply ripple, hysteresis and supply current

* SYMBOLS
* Nineteen PWM symbols of 2 ns, rising at 2 ns + k*2 ns with 100 ps edges. The falling edges run through
* 3 0 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0, so every symbol follows every other one at least once.
.param cm=1.3 a=0.1 ramp=0 rip=0 phase=0
.param rsrc=400 clatch=10f croute=30f

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd} sin({vdd} {rip} 125meg 0 0 {phase})
vss vss 0 0
vpin vdd vdd_dut 0
iib vdd ibias 20u
rhalfa vdd half 1meg
rhalfb half vss 1meg

* CTLE-LIKE DRIVER
vcm cm 0 {cm}
vsymp srcp0 cm pwl(
+ 0n {-a} 1.95n {-a} 2.05n {a} 3.325n {a} 3.425n {-a} 3.95n {-a}
+ 4.05n {a} 4.575n {a} 4.675n {-a} 5.95n {-a} 6.05n {a} 6.575n {a}
+ 6.675n {-a} 7.95n {-a} 8.05n {a} 8.575n {a} 8.675n {-a} 9.95n {-a}
+ 10.05n {a} 10.825n {a} 10.925n {-a} 11.95n {-a} 12.05n {a} 12.575n {a}
+ 12.675n {-a} 13.95n {-a} 14.05n {a} 15.075n {a} 15.175n {-a} 15.95n {-a}
+ 16.05n {a} 16.575n {a} 16.675n {-a} 17.95n {-a} 18.05n {a} 19.325n {a}
+ 19.425n {-a} 19.95n {-a} 20.05n {a} 20.825n {a} 20.925n {-a} 21.95n {-a}
+ 22.05n {a} 22.825n {a} 22.925n {-a} 23.95n {-a} 24.05n {a} 25.075n {a}
+ 25.175n {-a} 25.95n {-a} 26.05n {a} 26.825n {a} 26.925n {-a} 27.95n {-a}
+ 28.05n {a} 29.325n {a} 29.425n {-a} 29.95n {-a} 30.05n {a} 31.075n {a}
+ 31.175n {-a} 31.95n {-a} 32.05n {a} 33.075n {a} 33.175n {-a} 33.95n {-a}
+ 34.05n {a} 35.325n {a} 35.425n {-a} 35.95n {-a} 36.05n {a} 37.325n {a}
+ 37.425n {-a} 37.95n {-a} 38.05n {a} 38.575n {a} 38.675n {-a})
vsymn srcn0 cm pwl(
+ 0n {a} 1.95n {a} 2.05n {-a} 3.325n {-a} 3.425n {a} 3.95n {a}
+ 4.05n {-a} 4.575n {-a} 4.675n {a} 5.95n {a} 6.05n {-a} 6.575n {-a}
+ 6.675n {a} 7.95n {a} 8.05n {-a} 8.575n {-a} 8.675n {a} 9.95n {a}
+ 10.05n {-a} 10.825n {-a} 10.925n {a} 11.95n {a} 12.05n {-a} 12.575n {-a}
+ 12.675n {a} 13.95n {a} 14.05n {-a} 15.075n {-a} 15.175n {a} 15.95n {a}
+ 16.05n {-a} 16.575n {-a} 16.675n {a} 17.95n {a} 18.05n {-a} 19.325n {-a}
+ 19.425n {a} 19.95n {a} 20.05n {-a} 20.825n {-a} 20.925n {a} 21.95n {a}
+ 22.05n {-a} 22.825n {-a} 22.925n {a} 23.95n {a} 24.05n {-a} 25.075n {-a}
+ 25.175n {a} 25.95n {a} 26.05n {-a} 26.825n {-a} 26.925n {a} 27.95n {a}
+ 28.05n {-a} 29.325n {-a} 29.425n {a} 29.95n {a} 30.05n {-a} 31.075n {-a}
+ 31.175n {a} 31.95n {a} 32.05n {-a} 33.075n {-a} 33.175n {a} 33.95n {a}
+ 34.05n {-a} 35.325n {-a} 35.425n {a} 35.95n {a} 36.05n {-a} 37.325n {-a}
+ 37.425n {a} 37.95n {a} 38.05n {-a} 38.575n {-a} 38.675n {a})
vrampp srcp srcp0 pwl(0 {-ramp} 200n {ramp} 400n {-ramp})
vrampn srcn srcn0 pwl(0 {ramp} 200n {-ramp} 400n {ramp})
rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}
* three latch inputs and their route on each side
clatchp inp 0 {clatch}
clatchn inn 0 {clatch}

* DEVICE UNDER TEST
xdut inp inn launch ibias vdd_dut vss ct_comparator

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
croute launch 0 {croute}

.control
let nsym = 19
let first = 2
let nrise = vector(nsym + 1)
let nfall = vector(nsym + 1)
let big = 1e6

* NOMINAL INPUT
* Symbol 1 follows a long low start, so its edges are left out of every figure.
tran 1p 40n 0 5p
let vin = v(inp) - v(inn)
let vout = v(launch) - v(half)
let share = v(launch) / v(vdd)
meas tran ipin avg i(vpin) from=4n to=40n
let rmin = big
let rmax = 0
let fmin = big
let fmax = 0
let k = first
while k <= nsym
  meas tran dr trig vin val=0 rise=$&k targ vout val=0 rise=$&k
  meas tran df trig vin val=0 fall=$&k targ vout val=0 fall=$&k
  let nrise[k] = dr
  let nfall[k] = df
  let rmin = min(rmin, dr)
  let rmax = max(rmax, dr)
  let fmin = min(fmin, df)
  let fmax = max(fmax, df)
  let k = k + 1
end
meas tran edge_rise trig share val=0.2 rise=10 targ share val=0.8 rise=10
meas tran edge_fall trig share val=0.8 fall=10 targ share val=0.2 fall=10
meas tran last_in when vin=0 rise=last
meas tran last_out when vout=0 rise=last

* A missing or extra launch edge shifts the pairing of edges.
let edge_errors = 0
if abs(last_out - last_in - nrise[nsym]) > 1e-12
  let edge_errors = edge_errors + 1
end
if rmin le 0
  let edge_errors = edge_errors + 1
end
if rmax ge 1e-9
  let edge_errors = edge_errors + 1
end

let rise_min_ps = rmin * 1e12
let rise_max_ps = rmax * 1e12
let rise_spread_ps = rise_max_ps - rise_min_ps
let fall_min_ps = fmin * 1e12
let fall_max_ps = fmax * 1e12
let fall_spread_ps = fall_max_ps - fall_min_ps
let launch_rise_ps = edge_rise * 1e12
let launch_fall_ps = edge_fall * 1e12
let supply_ma = ipin * 1e3
echo "rise_min_ps = $&rise_min_ps"
echo "rise_max_ps = $&rise_max_ps"
echo "rise_spread_ps = $&rise_spread_ps"
echo "fall_min_ps = $&fall_min_ps"
echo "fall_max_ps = $&fall_max_ps"
echo "fall_spread_ps = $&fall_spread_ps"
echo "launch_rise_20_80_ps = $&launch_rise_ps"
echo "launch_fall_20_80_ps = $&launch_fall_ps"
echo "edge_errors = $&edge_errors"
echo "supply_ma = $&supply_ma"
destroy all

* SUPPLY RIPPLE
* Edges every 2 ns see four phases of a 125 MHz ripple, and a second run 45 degrees later fills in four more.
* Each edge is compared with the same edge at a quiet supply.
let ripple_rise_ps = 0
let ripple_fall_ps = 0
let phase = 0
while phase < 90
  alterparam rip = 0.02
  alterparam phase = $&phase
  reset
  tran 1p 40n 0 5p
  let vin = v(inp) - v(inn)
  let vout = v(launch) - v(half)
  let k = first
  while k <= nsym
    meas tran dr trig vin val=0 rise=$&k targ vout val=0 rise=$&k
    meas tran df trig vin val=0 fall=$&k targ vout val=0 fall=$&k
    let ripple_rise_ps = max(ripple_rise_ps, abs(dr - nrise[k]) * 1e12)
    let ripple_fall_ps = max(ripple_fall_ps, abs(df - nfall[k]) * 1e12)
    let k = k + 1
  end
  destroy all
  let phase = phase + 45
end
echo "ripple_rise_ps = $&ripple_rise_ps"
echo "ripple_fall_ps = $&ripple_fall_ps"

* SMALL INPUT AND COMMON-MODE ENDS
alterparam rip = 0
alterparam phase = 0
let run = 0
while run < 4
  if run = 0
    alterparam a = 0.05
    alterparam cm = 1.3
  end
  if run = 1
    alterparam a = 0.025
    alterparam cm = 1.3
  end
  if run = 2
    alterparam a = 0.1
    alterparam cm = 1.1
  end
  if run = 3
    alterparam a = 0.1
    alterparam cm = 1.5
  end
  reset
  tran 1p 40n 0 5p
  let vin = v(inp) - v(inn)
  let vout = v(launch) - v(half)
  let rmin = big
  let rmax = 0
  let fmin = big
  let fmax = 0
  let k = first
  while k <= nsym
    meas tran dr trig vin val=0 rise=$&k targ vout val=0 rise=$&k
    meas tran df trig vin val=0 fall=$&k targ vout val=0 fall=$&k
    let rmin = min(rmin, dr * 1e12)
    let rmax = max(rmax, dr * 1e12)
    let fmin = min(fmin, df * 1e12)
    let fmax = max(fmax, df * 1e12)
    let k = k + 1
  end
  if run = 0
    echo "rise_min_100mv_ps = $&rmin"
    echo "rise_max_100mv_ps = $&rmax"
    echo "fall_min_100mv_ps = $&fmin"
    echo "fall_max_100mv_ps = $&fmax"
  end
  if run = 1
    echo "rise_min_50mv_ps = $&rmin"
    echo "rise_max_50mv_ps = $&rmax"
    echo "fall_min_50mv_ps = $&fmin"
    echo "fall_max_50mv_ps = $&fmax"
  end
  if run = 2
    echo "rise_max_cm1v1_ps = $&rmax"
    echo "fall_max_cm1v1_ps = $&fmax"
  end
  if run = 3
    echo "rise_max_cm1v5_ps = $&rmax"
    echo "fall_max_cm1v5_ps = $&fmax"
  end
  destroy all
  let run = run + 1
end

* HYSTERESIS
* The input difference ramps from -40 mV to 40 mV and back over 400 ns, slow enough that the latency moves
* the trip points by less than 0.1 mV.
alterparam a = 0
alterparam cm = 1.3
alterparam ramp = 0.02
reset
tran 100p 400n 0 200p
let vin = v(inp) - v(inn)
let vout = v(launch) - v(half)
meas tran vup find vin when vout=0 rise=1
meas tran vdown find vin when vout=0 fall=1
let hysteresis_mv = (vup - vdown) * 1e3
let offset_mv = (vup + vdown) * 500
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
.endc

.end
