* Pulse generator at its crossing: trip point, timing capacitance and comparator noise

.include bias_reference.spice

* timing pair voltage at the crossing, and the trim code
.param crossing=0.9
.param code0=0 code1=0 code2=1 code3=1 code4=0

* trip sweeps about the crossing, coarse to fine
.param trip_span=50m trip_coarse_step=5m trip_middle_step=0.5m trip_fine_step=0.1m
.csparam trip_level={vdd / 2}
.csparam trip_low={crossing - trip_span}
.csparam trip_high={crossing + trip_span}
.csparam coarse_step={trip_coarse_step}
.csparam middle_step={trip_middle_step}
.csparam fine_step={trip_fine_step}

* supply, and the bias cell with its other loads
vsupply vdd 0 {vdd}
vreference reference 0 {reference_volts}
xreference vdd reference ibias 0 bias_reference
xbias vdd 0 ibias ib1 ib2 ibflrz ibdac bias
XMOTA1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOTA2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=23.16 ps=28.95

* clock and strobe low, decision 1, trim code as in the trimmed core
vclock clk 0 0
vstrobe strobe 0 0
vdata d 0 {vdd}
vdatab db 0 0
vtrim0 trim0 0 {vdd * code0}
vtrim1 trim1 0 {vdd * code1}
vtrim2 trim2 0 {vdd * code2}
vtrim3 trim3 0 {vdd * code3}
vtrim4 trim4 0 {vdd * code4}
vtrimhalf trim_half 0 {vdd}

* timing pair held at the crossing through its ports
vta ta 0 dc {crossing} ac 1
vtb tb 0 dc {crossing} ac 0

xpulse vdd 0 clk d db strobe ibflrz ta tb up upb dn dnb dump dumpb pulse strobe_d too_long flrz_pulse
xtrim vdd 0 ta tb trim4 trim3 trim2 trim1 trim0 trim_half trim_bank
cwireta ta 0 4f
cwiretb tb vdd 4f

* Skip the plain Newton start, because every operating point of this circuit falls back to gmin
* stepping anyway. The sweeps take a third less time with the same results.
.options noopiter

.control
* trip point of the comparator's output stage, from a coarse sweep and two finer ones about it
dc vta $&trip_low $&trip_high $&coarse_step
meas dc trip_coarse when v(xpulse.o3)=trip_level
let low = trip_coarse - coarse_step
let high = trip_coarse + coarse_step
dc vta $&low $&high $&middle_step
meas dc trip_middle when v(xpulse.o3)=trip_level
let low = trip_middle - middle_step
let high = trip_middle + middle_step
dc vta $&low $&high $&fine_step
meas dc trip when v(xpulse.o3)=trip_level
alter vta dc = trip
op
print v(xpulse.o3)

* gain to the output stage, and the pair's capacitance from the port currents at 1 MHz
ac lin 1 1e3 1e3
let gain = mag(v(xpulse.o3))
print gain
ac lin 1 1e6 1e6
let capacitance_a = imag(-i(vta)) / (2 * pi * 1e6)
print capacitance_a
alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 1e6 1e6
let capacitance_b = imag(-i(vtb)) / (2 * pi * 1e6)
print capacitance_b
alter @vta[acmag] = 1
alter @vtb[acmag] = 0

* output noise of the comparator, integrated
noise v(xpulse.o3) vta dec 20 1k 10g
print onoise_total
.endc

.end
