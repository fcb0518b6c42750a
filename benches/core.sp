* FLRZ core at one trim code

.include ../cells/integ1.spice
.include ../cells/flrz_core.spice
.include bias_reference.spice
.include core_fixture.spice

.param code0=0 code1=0 code2=1 code3=1 code4=0 half=1
.param stop=400n

* trim code from DC sources
vtrim0 ntrim0 0 {vdd * (1 - code0)}
vtrim1 ntrim1 0 {vdd * (1 - code1)}
vtrim2 ntrim2 0 {vdd * (1 - code2)}
vtrim3 ntrim3 0 {vdd * (1 - code3)}
vtrim4 ntrim4 0 {vdd * (1 - code4)}
vtrimhalf ntrimhalf 0 {vdd * (1 - half)}

* Gear integration, because the trapezoidal rule rings in the summing-node currents after each switch edge.
* The step limit of 0.5 ns needs the tighter truncation error (trtol=1), because without it the pulse's
* start and end moved by up to 0.25 ns against a run in steps of 0.1 ns.
.options method=gear klu trtol=1
.tran 0.1n {stop} 0 0.5n
.save v(clk) v(strobe) v(pulse) v(strobe_d) v(too_long) i(vsupply) i(vsummingp) i(vsummingn) v(xdut.ta) v(xdut.tb)
.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints accept rejected trantime loadtime
wrdata core.txt v(clk) v(strobe) v(pulse) v(strobe_d) v(too_long) i(vsupply) i(vsummingp) i(vsummingn) v(xdut.ta) v(xdut.tb)
.endc
.end
