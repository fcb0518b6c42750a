* Testbench of the FLRZ core

* Every deck that includes this keeps these instances first and in this order, and adds its own
* after them, because a mismatch sample's draws follow the order in which instances are read.

.param first_edge=10n strobe_delay=78n period=195.3125n

.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
.ends bench_inverter

* supplies, the bias cell on its own so that the core's current can be read
vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}

* master bias: a reference voltage across a kit resistor, copied into IBIAS
vref nref 0 {reference_volts}
xref vddbias nref ibias 0 bias_reference
xbias vddbias 0 ibias ib_ota1 ib_ota2 ib_flrz ib_dac bias
xota2load ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock and strobe with real edges through two kit inverters each
vclock nclock 0 pulse(0 {vdd} {first_edge} 0.2n 0.2n {period / 2 - 0.2n} {period})
xclock1 nclock clockb vdd 0 bench_inverter
xclock2 clockb clk vdd 0 bench_inverter
vstrobe nstrobe 0 pulse(0 {vdd} {first_edge + strobe_delay} 0.2n 0.2n 20n {period})
xstrobe1 nstrobe strobeb vdd 0 bench_inverter
xstrobe2 strobeb strobe vdd 0 bench_inverter

* decision held at 1
vdata ndata 0 0
xdata1 ndata d vdd 0 bench_inverter
xdata2 d db vdd 0 bench_inverter

* trim lines through the last kit inverter of their drivers, from ntrim0 to ntrim4 and ntrimhalf
xtrim0 ntrim0 trim0 vdd 0 bench_inverter
xtrim1 ntrim1 trim1 vdd 0 bench_inverter
xtrim2 ntrim2 trim2 vdd 0 bench_inverter
xtrim3 ntrim3 trim3 vdd 0 bench_inverter
xtrim4 ntrim4 trim4 vdd 0 bench_inverter
xtrimhalf ntrimhalf trim_half vdd 0 bench_inverter

* first integrator as the DAC's load, inputs at VCM, outputs into the next stage's input resistors;
* the zero-volt sources read the DAC current
vcommon ncommon 0 0.9
rcommon ncommon vcm 100
vsummingp vgp ngp 0
vsummingn vgn ngn 0
vinputp ninputp 0 0.9
rinputp ninputp inp 100
vinputn ninputn 0 0.9
rinputn ninputn inn 100
xint1 vddbias 0 inp inn ngp ngn outp outn vcm ib_ota1 integ1
xr2p outp vcm 0 sky130_fd_pr__res_high_po w=1 l=613.6
xr2n outn vcm 0 sky130_fd_pr__res_high_po w=1 l=613.6
cwirevgp ngp 0 25f
cwirevgn ngn 0 25f

* output loads
cpulse pulse 0 20f
cstrobe strobe_d 0 20f
ctoolong too_long 0 20f

xdut vdd 0 clk d db trim4 trim3 trim2 trim1 trim0 trim_half strobe ib_flrz ib_dac vcm vgp vgn pulse strobe_d too_long flrz_core
