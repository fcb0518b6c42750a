* Quantizer offset from a slow input ramp, up then down

.param period=195.3125n vcm=0.9
.param ramp_peak=3m ramp_cycles=30

vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} {period / 2} 0.2n 0.2n {period / 2 - 0.2n} {period})
XRclock clocksource clk 0 sky130_fd_pr__res_high_po W=2.85 L=0.5

* differential input from -ramp_peak to +ramp_peak and back, through 2 kOhm a side
vinputp inputp 0 pwl(0 {vcm - ramp_peak / 2} {ramp_cycles * period} {vcm + ramp_peak / 2}
+ {2 * ramp_cycles * period} {vcm - ramp_peak / 2})
vinputn inputn 0 pwl(0 {vcm + ramp_peak / 2} {ramp_cycles * period} {vcm - ramp_peak / 2}
+ {2 * ramp_cycles * period} {vcm + ramp_peak / 2})
XRinputp inputp inp 0 sky130_fd_pr__res_high_po W=1 L=5
XRinputn inputn inn 0 sky130_fd_pr__res_high_po W=1 L=5

xquantizer vdd 0 inp inn clk d db dout quantizer
cloadd d 0 30f
cloaddb db 0 30f
cloaddout dout 0 100f

.tran 0.1n {2 * ramp_cycles * period}
.save v(clk) v(d) v(inputp) v(inputn)
.control
set wr_singlescale
set wr_vecnames
run
wrdata quantizer.txt v(clk) v(d) v(inputp) v(inputn)
.endc

.end
