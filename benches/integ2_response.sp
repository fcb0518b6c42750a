* Second integrator response and swing

.include ../cells/integ2.spice
.include bias_reference.spice
.include integrator_fixture.spice

* input from the first integrator's outputs, through 100 Ohm
vinputp sourcep 0 dc {vcm} ac 0.5
vinputn sourcen 0 dc {vcm} ac 0.5 180
rinputp sourcep x1p 100
rinputn sourcen x1n 100

* second integrator with the quantizer as its load
xint2 vdd 0 x1p x1n x2p x2n vcm ib2 integ2
xquantizer vdd 0 x2p x2n clk d db dout quantizer
vclock clocksource 0 0
rclock clocksource clk 200
XMOTA1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=23.16 ps=28.95

* wire loads as in the top level
cwirex1p x1p 0 20f
cwirex1n x1n 0 20f
cwirex2p x2p 0 20f
cwirex2n x2n 0 20f

.control
ac dec 20 0.1 1g
let response = v(x2p) - v(x2n)
wrdata voltage.txt response

* swing with the OTA driven to its rails, both ways
alter vinputp dc = drive_high
alter vinputn dc = drive_low
op
let swing_negative = v(x2p) - v(x2n)
print swing_negative
alter vinputp dc = drive_low
alter vinputn dc = drive_high
op
let swing_positive = v(x2p) - v(x2n)
print swing_positive
.endc

.end
