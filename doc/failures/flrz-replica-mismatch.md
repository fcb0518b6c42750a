# FLRZ pulse: the strobe replica's mismatch against the start path took the trimmed width to 1.91%

The trim's mismatch run on the extracted core (`signoff sim signoff/ctdsm.toml trim --corner tt`, 20 samples) gave a worst trimmed width of 1.91% against the 2% limit, in sample 5, where the search ended at code 12 with a residue of -1.49%. In that sample code 13 gave 77.68 ns and was still judged too long. A rerun of the sample's own netlist and seed with the start path's and the replica's outputs saved showed the replica's clock arriving 0.43 ns early against the start path, and a 16-seed run of the same core put the skew at 0.32 ns rms. A 16-seed run with each node widened in turn pointed at the minimum inverter that slices each RC delay's 5.5 ns edge: four times its area brought the skew to 0.13 ns rms, and sixteen times gave no more.

That inverter is now four minimum devices wide in `flrz_rc_delay`, which the start delay and the replica share. The skew without mismatch is 0.011 ns at 1.8 V and within 0.04 ns from 1.62 to 1.98 V. The same mismatch run then gave a worst trimmed width of 1.22% (sample 3), with residues from -0.39% to +0.67%, and every sample trimmed to code 13.
