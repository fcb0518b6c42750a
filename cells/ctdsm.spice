* Modulator top level

.subckt ctdsm vdd vss inp inn vcm ibias clk trim4 trim3 trim2 trim1 trim0 trim_half strobe dout pulse strobe_d too_long

* bias
xbias vdd vss ibias ib_ota1 ib_ota2 ib_flrz ib_dac bias

* loop filter
xint1 vdd vss inp inn vgp vgn x1p x1n vcm ib_ota1 integ1
xint2 vdd vss x1p x1n x2p x2n vcm ib_ota2 integ2

* quantizer
xquant vdd vss x2p x2n clk d db dout quantizer

* pulse generator, trim bank and DAC cells
xcore vdd vss clk d db trim4 trim3 trim2 trim1 trim0 trim_half strobe ib_flrz ib_dac vcm vgp vgn pulse strobe_d too_long
+ flrz_core

* wire loads between blocks
cw_vgp vgp vss 25f   $ wire load estimate, 200 um from the DAC cells to the summing node
cw_vgn vgn vss 25f   $ wire load estimate, 200 um from the DAC cells to the summing node
cw_x1p x1p vss 20f   $ wire load estimate
cw_x1n x1n vss 20f   $ wire load estimate
cw_x2p x2p vss 20f   $ wire load estimate
cw_x2n x2n vss 20f   $ wire load estimate
cw_clk clk vss 40f   $ wire load estimate, clock to the quantizer and the core
cw_d d vss 10f       $ wire load estimate
cw_db db vss 10f     $ wire load estimate

.ends ctdsm
