* Charge per DAC pulse against clock duty

.include ../cells/flrz_core.spice
.include ../cells/bias.spice
.include ../cells/integ1.spice
.include ../cells/ota1.spice
.include bias_reference.spice

.param tfall=97.65625n period=195.3125n spare=0

.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
.ends bench_inverter

* supplies, the core on its own
vsupply vdd 0 {vdd}
vsupplyb vddb 0 {vdd}
vcommon vcmsource 0 0.9
rcommon vcmsource vcm 100

* IBIAS of 10 uA from the testbench reference into the bias cell
vreference reference 0 {reference_volts}
xreference vddb reference ibias 0 bias_reference
xbias vddb 0 ibias ib1 ib2 ibflrz ibdac bias
xota2load ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock through two kit inverters; tfall is the falling edge after the rising one
vclock nclock 0 pulse(0 {vdd} {spare+10n} 0.2n 0.2n {tfall-0.2n} {period})
xclock1 nclock clockb vdd 0 bench_inverter
xclock2 clockb clk vdd 0 bench_inverter

* decision 1 in the first cycle and 0 in the second, changing 2 ns after the clock;
* spare adds a spare cycle when the operating point leaves the run latch set
vdata ndata 0 pwl(0 0 {spare+207.3n} 0 {spare+207.5n} {vdd})
xdata1 ndata d vdd 0 bench_inverter
xdata2 d db vdd 0 bench_inverter

* trim code 13 with trim_half high, near 78 ns at tt; strobe idle
vtrim nhigh 0 0
vtrimlow nlow 0 {vdd}
xtrim4 nlow trim4 vdd 0 bench_inverter
xtrim3 nhigh trim3 vdd 0 bench_inverter
xtrim2 nhigh trim2 vdd 0 bench_inverter
xtrim1 nlow trim1 vdd 0 bench_inverter
xtrim0 nhigh trim0 vdd 0 bench_inverter
xtrimhalf nhigh trim_half vdd 0 bench_inverter
xstrobe nlow strobe vdd 0 bench_inverter

xcore vdd 0 clk d db trim4 trim3 trim2 trim1 trim0 trim_half strobe ibflrz ibdac vcm dacp dacn pulse strobe_d too_long flrz_core

* the DAC current into the summing nodes, read by zero-volt sources
vsummingp dacp vgp 0
vsummingn dacn vgn 0

* first integrator with its inputs at VCM through the source impedance
vinputp inputp 0 0.9
rinputp inputp inp 100
vinputn inputn 0 0.9
rinputn inputn inn 100
xint1 vddb 0 inp inn vgp vgn outp outn vcm ib1 integ1

* next stage: the second integrator's input resistors into its virtual ground
xr2p outp vcm 0 sky130_fd_pr__res_high_po w=1 l=613.6
xr2n outn vcm 0 sky130_fd_pr__res_high_po w=1 l=613.6

* wire loads as in the top level
cwirevgp vgp 0 25f
cwirevgn vgn 0 25f
cwireoutp outp 0 20f
cwireoutn outn 0 20f
cpulse pulse 0 20f
cstrobe strobe_d 0 20f
ctoolong too_long 0 20f

* Gear integration, because the trapezoidal rule rings in the summing-node currents after each switch edge.
* The step limit of 0.5 ns needs the tighter truncation error (trtol=1), because without it the pulse's
* end moved by 0.2 ns and the charges spread by 0.28% against a run in steps of 0.1 ns.
.options method=gear klu trtol=1

.control
option noinit

* 50% duty first, to find where the pulse ends
let runs = 12
let falls = vector(runs)
let up = vector(runs)
let down = vector(runs)
let falls[0] = 97.65625e-9
let falls[1] = 78.125e-9
let falls[2] = 117.1875e-9
let k = 0
while k < runs
  let fall = falls[k]
  alterparam tfall = $&fall
  alterparam spare = 0
  reset
  tran 0.1n 400n 0 0.5n
  meas tran supply find v(vdd) at=1n
  meas tran stray max v(pulse) from=0 to=10n
  if stray > supply / 2
    * A bistable latch can rest half set in the operating point and then fire on its own.
    echo "duty: the operating point set the run latch; running again with a spare cycle"
    alterparam spare = 195.3125e-9
    reset
    tran 0.1n 595.3125n 0 0.5n
    meas tran supply find v(vdd) at=1n
  end
  let level = supply / 2
  meas tran clockrise when v(clk)=level rise=1
  let first = clockrise - 0.2e-9
  let firstend = clockrise + 175e-9
  let second = clockrise + 195.1e-9
  let secondend = clockrise + 370e-9
  meas tran qn1 integ i(vsummingn) from=$&first to=$&firstend
  meas tran qp1 integ i(vsummingp) from=$&first to=$&firstend
  meas tran qn2 integ i(vsummingn) from=$&second to=$&secondend
  meas tran qp2 integ i(vsummingp) from=$&second to=$&secondend
  let up[k] = (qn1 - qp1) / 2
  let down[k] = (qp2 - qn2) / 2
  if k = 0
    meas tran pulseend when v(pulse)=level fall=1 from=$&first
    let start = floor((pulseend - clockrise) * 1e9) - 5
    let step = 3
    while step < runs
      let falls[step] = (start + step - 3) * 1e-9
      let step = step + 1
    end
    let pulse_end_ns = (pulseend - clockrise) * 1e9
    echo "pulse_end_ns = $&pulse_end_ns"
  end
  let fall_ns = fall * 1e9
  let up_pc = up[k] * 1e12
  let down_pc = down[k] * 1e12
  echo "duty: falling edge at $&fall_ns ns, charge $&up_pc pC up, $&down_pc pC down"
  let k = k + 1
end

* spread of each polarity over every duty tried
let up_change_pct = 100 * (vecmax(up) - vecmin(up)) / mean(up)
let down_change_pct = 100 * (vecmax(down) - vecmin(down)) / mean(down)
let charge_change_pct = up_change_pct
if down_change_pct > up_change_pct
  let charge_change_pct = down_change_pct
end
let charge_pc = 1e12 * (mean(up) + mean(down)) / 2
echo "charge_pc = $&charge_pc"
echo "up_change_pct = $&up_change_pct"
echo "down_change_pct = $&down_change_pct"
echo "charge_change_pct = $&charge_change_pct"
.endc
.end
