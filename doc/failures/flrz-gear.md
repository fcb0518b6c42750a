# FLRZ benches: trapezoidal ringing in the summing-node currents

The first trim run at tt read a charge width of 92 ns for a 78 ns pulse. The current into the summing-node stand-in alternated by 1.5 uA from one time step to the next after each switch edge, and went on at 20 uA for 12 ns after the DAC switches had opened. Both are artefacts of the trapezoidal rule on the zero-volt current probes in series with capacitors. With `.options method=gear` the current stops within 1 ns of the switch edge and the charge width reads 76.9 ns. The trim runs and `benches/duty.sp` now use Gear integration.
