lira-edge ctle, ac response at each boost code

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
iib vdd ibias 20u

* BOOST CODE
.param b1=0 b0=0
vboost1 boost1 0 {vdd*b1}
vboost0 boost0 0 {vdd*b0}

* SOURCE AND FRONT END
* The source is 2 V behind 50 ohm, so a matched pad sees 1 V and the gain is
* referred to the pad voltage of a matched line.
vsrc src vtt dc 0 ac 2
rsrc src pad 50
xterm pad vtt 0 rx_term
xctle pad vtt outp outn boost1 boost0 ibias vdd 0 ctle

* LOAD
* Comparator input gate and three latch input gates on each side, about 55 fF
* with their channels on, plus the route.
xloadcompp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xloadcompn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xloadlatchp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
xloadlatchn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
* estimated wire
cwire_outp outp 0 15f
* estimated wire
cwire_outn outn 0 15f

.control
* OPERATING POINT
op
let supply = -i(vvdd)*1e3
let common = (v(outp)+v(outn))/2
echo supply_current_ma = $&supply
echo output_cm_v = $&common

* SWING FROM 0.8 VPP BEHIND 50 OHM
dc vsrc -0.4 0.4 0.8
let swing = v(outp,outn)
let low = swing[0]
let high = swing[1]
echo output_low_v = $&low
echo output_high_v = $&high

* RESPONSE AT EACH CODE
foreach code 0 1 2 3
  if $code = 0
    alterparam b1=0
    alterparam b0=0
  end
  if $code = 1
    alterparam b1=0
    alterparam b0=1
  end
  if $code = 2
    alterparam b1=1
    alterparam b0=0
  end
  if $code = 3
    alterparam b1=1
    alterparam b0=1
  end
  reset
  ac dec 40 1e6 100e9
  let gain = vdb(outp,outn)

  if $code = 0
    let zterm = 50*v(pad,vtt)/(v(src,vtt)-v(pad,vtt))
    meas ac termination_ohm find zterm at=1e6
  end

  meas ac dc_gain_db_boost$code find gain at=1e6
  meas ac gain_2ghz_db_boost$code find gain at=2e9
  let target = dc_gain_db_boost$code - 3
  meas ac bandwidth_hz_boost$code when gain=$&target fall=last
  let ratio = 10^(dc_gain_db_boost$code/20)
  let peaking = gain_2ghz_db_boost$code - dc_gain_db_boost$code
  let bandwidth = bandwidth_hz_boost$code/1e9
  echo dc_gain_boost$code = $&ratio
  echo peaking_db_boost$code = $&peaking
  echo bandwidth_ghz_boost$code = $&bandwidth
end
.endc
.end
