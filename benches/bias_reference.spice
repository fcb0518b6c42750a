* Bias reference of the testbenches

* IBIAS is a reference voltage across two kit resistors of Rin's size, copied into the pin, so that the
* DAC current follows Rin over process. reference_volts sets full scale to 1.0 V. The copy falls by
* reference_tc from 27 C, which gives IBIAS a temperature coefficient near -1.1e-3/K and cancels the
* pulse width's rise with temperature.
.param reference_volts = 1.0016
.param reference_tc = 0.565e-3

.subckt bias_reference vdd ref ibias vss
xrref1 ref middle vss sky130_fd_pr__res_high_po w=1.41 l=215.87
xrref2 middle sense vss sky130_fd_pr__res_high_po w=1.41 l=215.87
vsense sense vss 0
bcopy vdd ibias i = i(vsense) * (1 - reference_tc * (temper - 27))
.ends bias_reference
