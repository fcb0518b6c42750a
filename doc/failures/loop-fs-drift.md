# Loop: DC error at the fast corner from the pulse width's drift

The first whole-modulator run at the fast corner (`signoff sim signoff/ctdsm.toml loop --corner fast`) read a DC error of 1.14% of full scale against 1%. Part of it was the run latch's fall-back (see flrz-latch-runt.md). The rest is the pulse width's own rise with temperature: trimmed at 27 C, the width follows res_high_po and grows by 4.7% at 100 C, while Idac times Rin stays put, so the full-scale gain grows with it.

The testbench's IBIAS now falls by 0.565e-3/K from 27 C on top of its reference resistor's coefficient, which is the IBIAS definition that the datasheet states. With that and the latch fix, the DC error reads 0.05% of full scale at tt, 0.23% at slow and 0.02% at fast.
