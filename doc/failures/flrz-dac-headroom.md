# FLRZ DAC: P mirror out of saturation at the slow corner

The first cut of the DAC cell made the P reference current with an NMOS turnaround of one degenerated unit and gave both P sources self-cascodes, with a narrow top device on the same gate. At ss, 1.62 V and -20 C the P reference diode sat at 0.35 V, so the turnaround had 0.05 V across it and fell into triode, and the P source delivered 22.9 uA instead of 25 uA (-8.6%). The self-cascodes did not help either: in moderate inversion their lower device ran at 0.02 V, and a P output of one unit swung from 4.79 to 4.57 uA over 0.3 V of drain voltage.

The P reference is now a plain diode through a real cascode, so the turnaround works at the diode node, which sits at 0.45 V at slow. The cascode gate comes from its own branch (a unit of 96 kOhm from vdd and a copy of a cascode unit, fed by a degenerated NMOS unit), 0.48 V and one VGS below vdd, which tracks the PMOS threshold. The N side uses a self-biased cascode with 0.23 V across its L=4 sources, so the turnaround's larger VDS moves its current less. P cascodes are L=0.2, because at L=0.15 the drain pulled the source device by 2.8% at fast.

Over tt, slow, fast, ff at 1.62 V and -20 C, and ss at 1.98 V, the N sink now lies within 0.02% of 25 uA and the P source within -1.3% to +1.8%. Seen in DC operating points of the cell with ideal 10 uA into ib and 0.9 V on vgp, vgn and vcm.
