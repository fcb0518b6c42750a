* Quantizer decision delay, kickback and supply current

.param period = 195.3125n
.param vcm = 0.9

* supply
vsupply vdd 0 {vdd}

* clock through 200 Ohm
vclock clocksource 0 PULSE(0 {vdd} {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
XRclock clocksource clk 0 sky130_fd_pr__res_high_po W=2.85 L=0.5

* Step the differential input a quarter period after each falling edge: -100 mV, +1 mV,
* -1 mV, +100 mV, -100 mV, so every decision toggles D.
vinputp inputp 0 PWL(0 {vcm - 0.05}
+ {1.25*period} {vcm - 0.05} {1.25*period + 1n} {vcm + 0.0005}
+ {2.25*period} {vcm + 0.0005} {2.25*period + 1n} {vcm - 0.0005}
+ {3.25*period} {vcm - 0.0005} {3.25*period + 1n} {vcm + 0.05}
+ {4.25*period} {vcm + 0.05} {4.25*period + 1n} {vcm - 0.05})
vinputn inputn 0 PWL(0 {vcm + 0.05}
+ {1.25*period} {vcm + 0.05} {1.25*period + 1n} {vcm - 0.0005}
+ {2.25*period} {vcm - 0.0005} {2.25*period + 1n} {vcm + 0.0005}
+ {3.25*period} {vcm + 0.0005} {3.25*period + 1n} {vcm - 0.05}
+ {4.25*period} {vcm - 0.05} {4.25*period + 1n} {vcm + 0.05})

* inputs through 2 kOhm
XRinputp inputp inp 0 sky130_fd_pr__res_high_po W=1 L=5
XRinputn inputn inn 0 sky130_fd_pr__res_high_po W=1 L=5

* device under test
xquantizer vdd 0 inp inn clk d db dout quantizer

* steering gates of the pulse generator and the output pin
cloadd d 0 30f
cloaddb db 0 30f
cloaddout dout 0 100f

.save v(vdd) v(clk) v(d) v(db) v(dout) v(inp) v(inn) v(inputp) v(inputn) i(vsupply)

.control
tran 20p 1100n

* decision delays to full swing
let vmid = 0.5 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
meas tran tp1 TRIG v(clk) VAL=$&vmid TD=1.3e-7 RISE=1 TARG v(d) VAL=$&vhigh TD=2.9e-7 RISE=1
meas tran tn1 TRIG v(clk) VAL=$&vmid TD=3.2e-7 RISE=1 TARG v(d) VAL=$&vlow TD=4.8e-7 FALL=1
meas tran tp100 TRIG v(clk) VAL=$&vmid TD=5.2e-7 RISE=1 TARG v(d) VAL=$&vhigh TD=6.8e-7 RISE=1
meas tran tn100 TRIG v(clk) VAL=$&vmid TD=7.1e-7 RISE=1 TARG v(d) VAL=$&vlow TD=8.7e-7 FALL=1
let delay_p1mv = tp1 * 1e9
let delay_n1mv = tn1 * 1e9
let delay_p100mv = tp100 * 1e9
let delay_n100mv = tn100 * 1e9
echo "delay_p1mv = $&delay_p1mv"
echo "delay_n1mv = $&delay_n1mv"
echo "delay_p100mv = $&delay_p100mv"
echo "delay_n100mv = $&delay_n100mv"

* Check that D holds through the reset phase. Each window runs from the falling edge to just
* before the next rising edge.
let dhigh = v(d)
meas tran dlow1 MIN dhigh FROM=3.906e-7 TO=4.87e-7
meas tran dhigh2 MAX dhigh FROM=5.859e-7 TO=6.83e-7
let d_droop_mv = 1e3 * max(v(vdd)[0] - dlow1, dhigh2)
echo "d_droop_mv = $&d_droop_mv"

* Take the kickback as the input nodes' worst departure from their sources. Each window holds
* both clock edges of a cycle and ends before the next input step.
let kickdiff = abs(v(inp) - v(inn) - v(inputp) + v(inputn))
let kickcm = abs(v(inp) + v(inn) - v(inputp) - v(inputn)) / 2
meas tran kd1 MAX kickdiff FROM=2.9e-7 TO=4.39e-7
meas tran kd2 MAX kickdiff FROM=4.86e-7 TO=6.34e-7
meas tran kd3 MAX kickdiff FROM=6.82e-7 TO=8.3e-7
meas tran kc1 MAX kickcm FROM=2.9e-7 TO=4.39e-7
meas tran kc2 MAX kickcm FROM=4.86e-7 TO=6.34e-7
meas tran kc3 MAX kickcm FROM=6.82e-7 TO=8.3e-7
let kickback_diff_mv = 1e3 * max(max(kd1, kd2), kd3)
let kickback_cm_mv = 1e3 * max(max(kc1, kc2), kc3)
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"

* supply current over four toggling cycles
meas tran isupply AVG i(vsupply) FROM=2.441e-7 TO=1.0254e-6
let supply_current_ua = -1e6 * isupply
echo "supply_current_ua = $&supply_current_ua"
.endc

.end
