lira-edge package traces, loss and pulse response
.include $ROOT/channel/trace_8mm.spice
.include $ROOT/channel/trace_25mm.spice

* AC PORTS
vac8 src8 0 dc 0 ac 1
rsource8 src8 near8 50
xtrace8 near8 far8 trace_8mm
rload8 far8 0 50

vac25 src25 0 dc 0 ac 1
rsource25 src25 near25 50
xtrace25 near25 far25 trace_25mm
rload25 far25 0 50

* PULSE THROUGH 25 MM
* The pulse is 500 ps wide at half height. The post takes the recorded v(pulse_src) as the pulse's
* definition, so only this line sets its shape.
vpulse pulse_src 0 dc 0 pulse(0 1 200p 60p 60p 440p 100n)
rsource_pulse pulse_src pulse_near 50
xtrace_pulse pulse_near pulse_far trace_25mm
rload_pulse pulse_far 0 50

.control
option numdgt=9 noinit
set wr_singlescale
set wr_vecnames

* S21 from DC to 50 GHz
* The grid is uniform from DC with a 20 MHz step, so the inverse DFT repeats every 50 ns, far beyond the record.
ac lin 2501 0 50G
let s21_8mm = 2*v(far8)/v(src8)
let s21_25mm = 2*v(far25)/v(src25)
wrdata channel_ac.txt real(s21_8mm) imag(s21_8mm) real(s21_25mm) imag(s21_25mm)

* pulse response
tran 0.5p 10n 0 0.5p
wrdata channel_pulse.txt v(pulse_src) v(pulse_far)
.endc
.end
