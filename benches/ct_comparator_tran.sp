ct_comparator transient: latency, data history, supply, hysteresis and supply current

* SYMBOLS
* Nineteen PWM symbols of 2 ns, rising at 2 ns + k*2 ns. The falling edges run through
* 3 0 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0, so every symbol follows every other one at least once.
* od is the differential level either side of zero and tr the full-swing ramp time.
.param cm=1.3 od=0.2 tr=100p ramp=0 rip=0 phase=0 dv=0
.param rsrc=730 clatch=10f croute=30f

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd+dv} sin({vdd+dv} {rip} 125meg 0 0 {phase})
vss vss 0 0
vpin vdd vdd_dut 0
iib vdd ibias 20u
rhalfa vdd half 1meg
rhalfb half vss 1meg

* CTLE-LIKE DRIVER
* The source resistance is the CTLE's 730 ohm load, which sets the input slope that the comparator sees.
vcm cm 0 {cm}
vsymp srcp0 cm pwl(
+ 0 {-od/2} {2n-tr/2} {-od/2} {2n+tr/2} {od/2} {3.375n-tr/2} {od/2} {3.375n+tr/2} {-od/2} {4n-tr/2} {-od/2} {4n+tr/2} {od/2}
+ {4.625n-tr/2} {od/2} {4.625n+tr/2} {-od/2} {6n-tr/2} {-od/2} {6n+tr/2} {od/2} {6.625n-tr/2} {od/2} {6.625n+tr/2} {-od/2}
+ {8n-tr/2} {-od/2} {8n+tr/2} {od/2} {8.625n-tr/2} {od/2} {8.625n+tr/2} {-od/2} {10n-tr/2} {-od/2} {10n+tr/2} {od/2}
+ {10.875n-tr/2} {od/2} {10.875n+tr/2} {-od/2} {12n-tr/2} {-od/2} {12n+tr/2} {od/2} {12.625n-tr/2} {od/2} {12.625n+tr/2} {-od/2}
+ {14n-tr/2} {-od/2} {14n+tr/2} {od/2} {15.125n-tr/2} {od/2} {15.125n+tr/2} {-od/2} {16n-tr/2} {-od/2} {16n+tr/2} {od/2}
+ {16.625n-tr/2} {od/2} {16.625n+tr/2} {-od/2} {18n-tr/2} {-od/2} {18n+tr/2} {od/2} {19.375n-tr/2} {od/2} {19.375n+tr/2} {-od/2}
+ {20n-tr/2} {-od/2} {20n+tr/2} {od/2} {20.875n-tr/2} {od/2} {20.875n+tr/2} {-od/2} {22n-tr/2} {-od/2} {22n+tr/2} {od/2}
+ {22.875n-tr/2} {od/2} {22.875n+tr/2} {-od/2} {24n-tr/2} {-od/2} {24n+tr/2} {od/2} {25.125n-tr/2} {od/2} {25.125n+tr/2} {-od/2}
+ {26n-tr/2} {-od/2} {26n+tr/2} {od/2} {26.875n-tr/2} {od/2} {26.875n+tr/2} {-od/2} {28n-tr/2} {-od/2} {28n+tr/2} {od/2}
+ {29.375n-tr/2} {od/2} {29.375n+tr/2} {-od/2} {30n-tr/2} {-od/2} {30n+tr/2} {od/2} {31.125n-tr/2} {od/2} {31.125n+tr/2} {-od/2}
+ {32n-tr/2} {-od/2} {32n+tr/2} {od/2} {33.125n-tr/2} {od/2} {33.125n+tr/2} {-od/2} {34n-tr/2} {-od/2} {34n+tr/2} {od/2}
+ {35.375n-tr/2} {od/2} {35.375n+tr/2} {-od/2} {36n-tr/2} {-od/2} {36n+tr/2} {od/2} {37.375n-tr/2} {od/2} {37.375n+tr/2} {-od/2}
+ {38n-tr/2} {-od/2} {38n+tr/2} {od/2} {38.625n-tr/2} {od/2} {38.625n+tr/2} {-od/2})
vsymn srcn0 cm pwl(
+ 0 {od/2} {2n-tr/2} {od/2} {2n+tr/2} {-od/2} {3.375n-tr/2} {-od/2} {3.375n+tr/2} {od/2} {4n-tr/2} {od/2} {4n+tr/2} {-od/2}
+ {4.625n-tr/2} {-od/2} {4.625n+tr/2} {od/2} {6n-tr/2} {od/2} {6n+tr/2} {-od/2} {6.625n-tr/2} {-od/2} {6.625n+tr/2} {od/2}
+ {8n-tr/2} {od/2} {8n+tr/2} {-od/2} {8.625n-tr/2} {-od/2} {8.625n+tr/2} {od/2} {10n-tr/2} {od/2} {10n+tr/2} {-od/2}
+ {10.875n-tr/2} {-od/2} {10.875n+tr/2} {od/2} {12n-tr/2} {od/2} {12n+tr/2} {-od/2} {12.625n-tr/2} {-od/2} {12.625n+tr/2} {od/2}
+ {14n-tr/2} {od/2} {14n+tr/2} {-od/2} {15.125n-tr/2} {-od/2} {15.125n+tr/2} {od/2} {16n-tr/2} {od/2} {16n+tr/2} {-od/2}
+ {16.625n-tr/2} {-od/2} {16.625n+tr/2} {od/2} {18n-tr/2} {od/2} {18n+tr/2} {-od/2} {19.375n-tr/2} {-od/2} {19.375n+tr/2} {od/2}
+ {20n-tr/2} {od/2} {20n+tr/2} {-od/2} {20.875n-tr/2} {-od/2} {20.875n+tr/2} {od/2} {22n-tr/2} {od/2} {22n+tr/2} {-od/2}
+ {22.875n-tr/2} {-od/2} {22.875n+tr/2} {od/2} {24n-tr/2} {od/2} {24n+tr/2} {-od/2} {25.125n-tr/2} {-od/2} {25.125n+tr/2} {od/2}
+ {26n-tr/2} {od/2} {26n+tr/2} {-od/2} {26.875n-tr/2} {-od/2} {26.875n+tr/2} {od/2} {28n-tr/2} {od/2} {28n+tr/2} {-od/2}
+ {29.375n-tr/2} {-od/2} {29.375n+tr/2} {od/2} {30n-tr/2} {od/2} {30n+tr/2} {-od/2} {31.125n-tr/2} {-od/2} {31.125n+tr/2} {od/2}
+ {32n-tr/2} {od/2} {32n+tr/2} {-od/2} {33.125n-tr/2} {-od/2} {33.125n+tr/2} {od/2} {34n-tr/2} {od/2} {34n+tr/2} {-od/2}
+ {35.375n-tr/2} {-od/2} {35.375n+tr/2} {od/2} {36n-tr/2} {od/2} {36n+tr/2} {-od/2} {37.375n-tr/2} {-od/2} {37.375n+tr/2} {od/2}
+ {38n-tr/2} {od/2} {38n+tr/2} {-od/2} {38.625n-tr/2} {-od/2} {38.625n+tr/2} {od/2})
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
let big = 1e6
let nrise = vector(nsym + 1)
let nfall = vector(nsym + 1)
let edge_errors = 0

* RUNS
* Every run starts from +-200 mV, 100 ps ramps and a common mode of 1.3 V, and changes the following:
*   0     nothing
*   1, 2  +-50 mV, with 100 and 250 ps ramps
*   3     250 ps ramps
*   4     +-25 mV, 250 ps ramps
*   5, 6  common mode 1.1 and 1.5 V
*   7, 8  +-50 mV, supply 20 mV up and down
*   9, 10 supply 20 mV up and down
* Symbol 1 follows a long low start, so its edges are left out of every figure.
let rise_mean = vector(11)
let run = 0
while run < 11
  alterparam od = 0.2
  alterparam tr = 100p
  alterparam cm = 1.3
  alterparam dv = 0
  if run = 1
    alterparam od = 0.05
  end
  if run = 2
    alterparam od = 0.05
    alterparam tr = 250p
  end
  if run = 3
    alterparam tr = 250p
  end
  if run = 4
    alterparam od = 0.025
    alterparam tr = 250p
  end
  if run = 5
    alterparam cm = 1.1
  end
  if run = 6
    alterparam cm = 1.5
  end
  if run = 7
    alterparam od = 0.05
    alterparam dv = 0.02
  end
  if run = 8
    alterparam od = 0.05
    alterparam dv = -0.02
  end
  if run = 9
    alterparam dv = 0.02
  end
  if run = 10
    alterparam dv = -0.02
  end
  reset
  tran 1p 40n 0 5p
  let vin = v(inp) - v(inn)
  let vout = v(launch) - v(half)
  let rmin = big
  let rmax = 0
  let rsum = 0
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
    let rsum = rsum + dr
    let fmin = min(fmin, df)
    let fmax = max(fmax, df)
    let k = k + 1
  end
  let rise_mean[run] = rsum / (nsym - first + 1)

  * A missing or extra launch edge shifts the pairing of edges.
  meas tran last_in when vin=0 rise=last
  meas tran last_out when vout=0 rise=last
  if abs(last_out - last_in - nrise[nsym]) > 1e-12
    let edge_errors = edge_errors + 1
  end
  if rmin le 0
    let edge_errors = edge_errors + 1
  end
  if rmax ge 1e-9
    let edge_errors = edge_errors + 1
  end

  let rmin = rmin * 1e12
  let rmax = rmax * 1e12
  let fmin = fmin * 1e12
  let fmax = fmax * 1e12
  if run = 0
    let share = v(launch) / v(vdd)
    meas tran ipin avg i(vpin) from=4n to=40n
    meas tran edge_rise trig share val=0.2 rise=10 targ share val=0.8 rise=10
    meas tran edge_fall trig share val=0.8 fall=10 targ share val=0.2 fall=10
    let rise_spread = rmax - rmin
    let fall_spread = fmax - fmin
    let launch_rise_ps = edge_rise * 1e12
    let launch_fall_ps = edge_fall * 1e12
    let supply_ma = ipin * 1e3
    echo "rise_min_200mv_ps = $&rmin"
    echo "rise_max_200mv_ps = $&rmax"
    echo "rise_spread_ps = $&rise_spread"
    echo "fall_min_200mv_ps = $&fmin"
    echo "fall_max_200mv_ps = $&fmax"
    echo "fall_spread_ps = $&fall_spread"
    echo "launch_rise_20_80_ps = $&launch_rise_ps"
    echo "launch_fall_20_80_ps = $&launch_fall_ps"
    echo "supply_ma = $&supply_ma"
  end
  if run = 1
    echo "rise_min_50mv_ps = $&rmin"
    echo "rise_max_50mv_ps = $&rmax"
    echo "fall_min_50mv_ps = $&fmin"
    echo "fall_max_50mv_ps = $&fmax"
  end
  if run = 2
    echo "rise_max_50mv_slow_ps = $&rmax"
    echo "fall_max_50mv_slow_ps = $&fmax"
  end
  if run = 3
    echo "rise_max_200mv_slow_ps = $&rmax"
    echo "fall_max_200mv_slow_ps = $&fmax"
  end
  if run = 4
    echo "rise_max_25mv_slow_ps = $&rmax"
    echo "fall_max_25mv_slow_ps = $&fmax"
  end
  if run = 5
    echo "rise_max_cm1v1_ps = $&rmax"
    echo "fall_max_cm1v1_ps = $&fmax"
  end
  if run = 6
    echo "rise_max_cm1v5_ps = $&rmax"
    echo "fall_max_cm1v5_ps = $&fmax"
  end
  destroy all
  let run = run + 1
end
echo "edge_errors = $&edge_errors"

* STATIC SUPPLY SENSITIVITY
* Mean rising latency over the symbols, 20 mV above against 20 mV below the corner's supply.
let supply_50mv_ps_per_mv = (rise_mean[7] - rise_mean[8]) * 1e12 / 40
let supply_200mv_ps_per_mv = (rise_mean[9] - rise_mean[10]) * 1e12 / 40
echo "supply_50mv_ps_per_mv = $&supply_50mv_ps_per_mv"
echo "supply_200mv_ps_per_mv = $&supply_200mv_ps_per_mv"

* SUPPLY RIPPLE
* Edges every 2 ns see four phases of a 125 MHz ripple, and a second run 45 degrees later fills in four more.
* Each edge is compared with the same edge of the nominal run at a quiet supply.
alterparam od = 0.2
alterparam tr = 100p
alterparam cm = 1.3
alterparam dv = 0
reset
tran 1p 40n 0 5p
let vin = v(inp) - v(inn)
let vout = v(launch) - v(half)
let k = first
while k <= nsym
  meas tran dr trig vin val=0 rise=$&k targ vout val=0 rise=$&k
  meas tran df trig vin val=0 fall=$&k targ vout val=0 fall=$&k
  let nrise[k] = dr
  let nfall[k] = df
  let k = k + 1
end
destroy all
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

* HYSTERESIS
* The input difference ramps from -40 mV to 40 mV and back over 400 ns, slow enough that the latency moves
* the trip points by less than 0.1 mV.
alterparam rip = 0
alterparam phase = 0
alterparam od = 0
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
