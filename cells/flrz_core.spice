* FLRZ core

.subckt flrz_core vdd vss clk d db trim4 trim3 trim2 trim1 trim0 trim_half strobe ib_flrz ib_dac vcm vgp vgn pulse strobe_d too_long

XPULSE vdd vss clk d db strobe ib_flrz ta tb up upb dn dnb dump dumpb pulse strobe_d too_long flrz_pulse
XTRIM vdd vss ta tb trim4 trim3 trim2 trim1 trim0 trim_half trim_bank
XDAC vdd vss ib_dac up upb dn dnb dump dumpb vgp vgn vcm dac_cell

* wiring between the cells
CWTA ta vss 4f   $ wire load estimate
CWTB tb vdd 4f   $ wire load estimate
CWUP up vss 8f   $ wire load estimate
CWUPB upb vss 8f   $ wire load estimate
CWDN dn vss 8f   $ wire load estimate
CWDNB dnb vss 8f   $ wire load estimate
CWDUMP dump vss 8f   $ wire load estimate
CWDUMPB dumpb vss 8f   $ wire load estimate

.ends flrz_core
