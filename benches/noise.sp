* First integrator noise with the DAC cells on

.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/dac_cell.spice
.include bias_reference.spice

* supply and common mode
vsupply vdd 0 {vdd}
vcommon vcmsource 0 0.9
rcommon vcmsource vcm 100

* IBIAS from the testbench reference, and the bias cell with its other loads
vreference reference 0 {reference_volts}
xreference vdd reference ibias 0 bias_reference
xbias vdd 0 ibias ib1 ib2 ibflrz ibdac bias
XMFLRZ ibflrz ibflrz 0 0 sky130_fd_pr__nfet_01v8 W=12 L=4 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74

* DAC cells held in the D = 1 pulse: P source into vgn, N sink from vgp
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vdump dump 0 0
vdumpb dumpb 0 {vdd}
xdac vdd 0 ibdac up upb dn dnb dump dumpb vgp vgn vcm dac_cell

* The input DC of 2 Idac Rin (2.5 V differential at 27 C, following IBIAS over temperature) carries
* the static DAC current, so that OTA1 holds its summing nodes. C1 is open at DC, so a noiseless servo
* with a gain of 100 and a range of +-100 mV trims what the DAC current leaves over (about 22 mV at ss
* and -20 C). Its pole at 1.6e-10 Hz puts the servo loop's crossover near 2e-4 Hz, far below the band.
* A wrong DAC sign or a missing DC needs more than the servo can give, and the outputs then leave VCM.
bdcp dcp 0 v = 0.9 + 1.25 * (1 - reference_tc * (temper - 27))
bdcn sourcen 0 v = 0.9 - 1.25 * (1 - reference_tc * (temper - 27))
vinputp sourcep dcp dc 0 ac 1
bservo servo 0 v = 0.1 * tanh(100 * (v(x1p) - v(x1n)) / 0.1)
rservo servo servofiltered 1e9 noisy=0
cservo servofiltered 0 1
einjectp trimmedp sourcep servofiltered 0 1
rinputp trimmedp inp 50
rinputn sourcen inn 50

* first integrator, the next stage and the quantizer as its load
xint1 vdd 0 inp inn vgp vgn x1p x1n vcm ib1 integ1
xint2 vdd 0 x1p x1n x2p x2n vcm ib2 integ2
xquantizer vdd 0 x2p x2n clk d db dout quantizer
vclock clocksource 0 0
rclock clocksource clk 200

* wire loads as in the top level
cwirevgp vgp 0 25f
cwirevgn vgn 0 25f
cwirex1p x1p 0 20f
cwirex1n x1n 0 20f

.noise v(x1p,x1n) vinputp dec 20 20 20k 1

.control
op
let offset_p_mv = (v(x1p) - v(vcm)) * 1000
let offset_n_mv = (v(x1n) - v(vcm)) * 1000
let servo_mv = v(servofiltered) * 1000
print offset_p_mv offset_n_mv servo_mv
run
setplot noise2
print all > noise_parts.txt
.endc

.end
