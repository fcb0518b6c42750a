# FLRZ pulse: width moved with the supply through the comparator's gate charge

With a W=16, L=0.5 input pair on the timing nodes, the pulse width at tt and code 12 fell by 0.87 ns (1.1%) from 1.62 V to 1.98 V. Splitting the width showed 0.33 ns in the RC ramp itself, which should not depend on the supply, and 0.48 ns in the comparator. The input devices' gate capacitance (about 45 fF when on, 10 fF when off) loads ta and tb as they turn on near the crossing, and that charge does not scale with the supply.

The pair is now W=8, L=0.25 at the same W/L and current, and the second stage runs at 8 uA instead of 4 uA. The ramp no longer moves with the supply (66.30 against 66.31 ns), the comparator's share fell to 0.33 ns, and the width now moves by 0.5 ns (0.65%) over 1.62 V to 1.98 V. Seen in transients of the core at tt with the crossing, the preamplifier's output crossing and the comparator output measured separately.
