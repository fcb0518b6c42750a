# Noise bench: the extracted DAC cell's output devices were counted as its bias line

The noise bench weighs the DAC's white noise at the pulse duty and everything that D chops at the signal's share, and it found the DAC's output devices by their names. The extracted `dac_cell` names its devices X0, X1 and so on, so every one of them fell into the bias line's group. At fast and 100 C the bench read 11.17 uVrms with no white DAC noise at all, against 13.4 uVrms on the schematic.

The output devices are now found from their terminals in the run's own netlist: any device of `dac_cell` with a terminal on sno, xno, no, spo, xpo or po carries the output current. The net names survive extraction. The same extraction then reads 13.37 uVrms, and a listing in which no source belongs to an output device fails.
