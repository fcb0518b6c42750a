# Quantizer: hysteresis from the latch's input load

With the precharge equalized, a +1 mV input after a -100 mV decision was still resolved as negative at tt. The NAND latch loaded setb and resetb directly, and the gate capacitance of each NAND input depends on the state that the latch holds, so the output that had lost the last decision carried the heavier load and lost again.

Each StrongARM output now drives two minimum inverters before the latch. During reset both inverter chains sit in the same state, so the regenerative nodes see equal loads whatever the latch holds. After the fix the quantizer resolves 40 uV correctly in both directions at tt. The failure was seen in a transient of the quantizer at tt with the stimulus of `benches/quantizer.sp`, and the 40 uV check was a copy of that bench with smaller steps.
