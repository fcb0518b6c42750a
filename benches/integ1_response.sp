* First integrator response, DAC current and swing

.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include bias_reference.spice
.include integrator_fixture.spice

* DAC cells idle, steering into VCM
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vdump dump 0 {vdd}
vdumpb dumpb 0 0
xdac vdd 0 ibdac up upb dn dnb dump dumpb vgp vgn vcm dac_cell

* input through the source impedance, and a current into the summing nodes
vinputp sourcep 0 dc {vcm} ac 0.5
vinputn sourcen 0 dc {vcm} ac 0.5 180
rinputp sourcep inp 50
rinputn sourcen inn 50
iinjectp 0 vgp dc 0 ac 0
iinjectn vgn 0 dc 0 ac 0

* first integrator with the next stage and the quantizer as its load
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
cwirex2p x2p 0 20f
cwirex2n x2n 0 20f

.control
* voltage response
ac dec 20 0.1 1g
let response = v(x1p) - v(x1n)
wrdata voltage.txt response

* response to 1 A into vgp and out of vgn
alter @vinputp[acmag] = 0
alter @vinputn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
ac dec 20 0.1 1g
let response = v(x1p) - v(x1n)
wrdata current.txt response

* swing with the OTA driven to its rails, both ways
alter vinputp dc = drive_high
alter vinputn dc = drive_low
op
let swing_negative = v(x1p) - v(x1n)
print swing_negative
alter vinputp dc = drive_low
alter vinputn dc = drive_high
op
let swing_positive = v(x1p) - v(x1n)
print swing_positive
.endc

.end
