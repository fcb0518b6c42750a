* ctdsm whole loop from a supply ramp, DC input

.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/flrz_core.spice
.include ../cells/ctdsm.spice
.include bias_reference.spice

* trim code (12), timing and input
.param code0=0 code1=0 code2=1 code3=1 code4=0
.param ramp=2u first_edge=2.02u period=195.3125n stop=64.53u
.param vcm=0.9 input_fs=0.25 full_scale=1.0

* supply ramp from 0 V
vsupply nsupply 0 pwl(0 0 {ramp} {vdd})
rsupply nsupply vdd 0.5

* common mode and input through their source impedances
vcommon ncommon 0 pwl(0 0 {ramp} {vcm})
rcommon ncommon vcm 100
vinp ninp 0 pwl(0 0 {ramp} {vcm + input_fs * full_scale / 2})
rinp ninp inp 50
vinn ninn 0 pwl(0 0 {ramp} {vcm - input_fs * full_scale / 2})
rinn ninn inn 50

* master bias: a reference voltage across a kit resistor, copied into IBIAS
vref nref 0 pwl(0 0 {ramp} {reference_volts})
xref vdd nref ibias 0 bias_reference

* clock with real edges through a source impedance
vclock nclock 0 pulse(0 {vdd} {first_edge} 0.5n 0.5n {period / 2 - 0.5n} {period})
rclock nclock clk 100

* trim lines rise with the supply, TRIM_HALF high, strobe low
vtrim0 trim0 0 pwl(0 0 {ramp} {vdd * code0})
vtrim1 trim1 0 pwl(0 0 {ramp} {vdd * code1})
vtrim2 trim2 0 pwl(0 0 {ramp} {vdd * code2})
vtrim3 trim3 0 pwl(0 0 {ramp} {vdd * code3})
vtrim4 trim4 0 pwl(0 0 {ramp} {vdd * code4})
vtrimhalf trim_half 0 pwl(0 0 {ramp} {vdd})
vstrobe strobe 0 0

* output loads
cdout dout 0 100f
cpulse pulse 0 20f
cstrobe strobe_d 0 20f
ctoolong too_long 0 20f

xdut vdd 0 inp inn vcm ibias clk trim4 trim3 trim2 trim1 trim0 trim_half strobe dout pulse strobe_d too_long ctdsm

* Gear integration, because the trapezoidal rule rings in the summing-node currents after each switch edge.
* Keep the step limit at 1 ns, because the pulse width follows it: over 40 cycles the mean width was
* 0.18 ns longer with 0.5 ns and 0.39 ns shorter with 2 ns. Device bypass is set in this deck only,
* since it moved the duty bench's charge and the trim widths, while it moved no figure of this bench
* at tt by more than a tenth of its margin.
.options method=gear klu bypass=1
.tran 0.2n {stop} 0 1n uic
.save v(vdd) v(clk) v(dout) v(pulse) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vsupply) i(vcommon)
+ @m.xdut.xint1.xota.xm6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint1.xota.xm7.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xint1.xota.xm8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint1.xota.xm9.msky130_fd_pr__pfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter accept rejected trantime
wrdata loop.txt v(vdd) v(clk) v(dout) v(pulse) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vsupply) i(vcommon) @m.xdut.xint1.xota.xm6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint1.xota.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint1.xota.xm8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint1.xota.xm9.msky130_fd_pr__pfet_01v8[id]
.endc
.end
