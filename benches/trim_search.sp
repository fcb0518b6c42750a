* FLRZ core trimmed by trim_sar

.include ../cells/integ1.spice
.include ../cells/flrz_core.spice
.include bias_reference.spice
.include core_fixture.spice
.include trim_sar_logic.spice

.param stop=2.9u

* trim lines from trim_sar through a second kit inverter ahead of the fixture's
xsartrim0 sar_trim0 ntrim0 vdd 0 bench_inverter
xsartrim1 sar_trim1 ntrim1 vdd 0 bench_inverter
xsartrim2 sar_trim2 ntrim2 vdd 0 bench_inverter
xsartrim3 sar_trim3 ntrim3 vdd 0 bench_inverter
xsartrim4 sar_trim4 ntrim4 vdd 0 bench_inverter
xsarhalf sar_half ntrimhalf vdd 0 bench_inverter

* Gear integration, because the trapezoidal rule rings in the summing-node currents after each switch edge.
.options method=gear klu
.tran 0.1n {stop} 0 0.5n
.save v(clk) v(strobe) v(pulse) v(strobe_d) v(too_long) i(vsupply) i(vsummingp) i(vsummingn) v(sar_trim4) v(sar_trim3) v(sar_trim2) v(sar_trim1) v(sar_trim0) v(sar_half) v(sar_code4) v(sar_code3) v(sar_code2) v(sar_code1) v(sar_code0) v(sar_done)
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints accept rejected trantime loadtime
wrdata cosim.txt v(clk) v(strobe) v(pulse) v(strobe_d) v(too_long) i(vsupply) i(vsummingp) i(vsummingn) v(sar_trim4) v(sar_trim3) v(sar_trim2) v(sar_trim1) v(sar_trim0) v(sar_half) v(sar_code4) v(sar_code3) v(sar_code2) v(sar_code1) v(sar_code0) v(sar_done)
.endc
.end
