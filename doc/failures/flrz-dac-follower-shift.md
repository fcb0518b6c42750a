# FLRZ DAC: P reference out of saturation at fast and 100 C

The P reference diode is fed by the bias cell's ib_dac sink, which needs about 0.7 V on ib, so its gate is driven from ib through an NMOS follower. The first cut used a W=4, L=1 follower and P units of L=0.5. At ff, 1.98 V and 100 C the follower shifted by 0.76 V while the reference's VSG was only 0.78 V, so the reference sat at 0.015 V of VSD and both outputs ran 20% high. At slow and 100 C the same happened with 0.04 V.

The follower ran in moderate inversion and carried the body effect of a source at 0.9 V, while the short PMOS lost VSG with temperature. The follower is now W=100, L=0.5 in weak inversion (a shift of 0.55 to 0.65 V), and the P units are L=1, so the reference keeps 0.12 to 0.45 V of VSD. At L=0.5 the turnaround's larger VSD still lifted the N sink by 2.6% at fast, which puts the noise bench's outputs past its 20 mV limit, and L=1 brings every ratio within -1.2% to +0.9% of 2.5 IBIAS over tt, slow and fast at -20 C and 100 C. Seen in DC operating points of the bias cell and the DAC cell with 0.9 V on vgp, vgn and vcm.
