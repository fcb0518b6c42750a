# OTA: CMFB could not pull the first stage up

The first cut of ota1 came up in `stab1` at tt with both outputs at VDD and drew 47 uA. Each first-stage load was a fixed PMOS of 10 uA beside a CMFB-controlled PMOS, and the input pair sank 15 uA a side. With the outputs high, the CMFB amplifier steered its whole tail into XM13, but the controlled load reached only 6.5 uA, and the fixed load gave 7.5 uA instead of 10 because its mirror had narrower fingers than its reference. The 14 uA of pull-up never overcame the pair, so the first stage stayed low, the output NMOS stayed off and the state held.

The controlled load now carries a third of the pair's current in ota1 and half in ota2, and it can reach twice its nominal current, so the pull-up at full CMFB drive is 20 uA against 15 uA in ota1 and 7.5 uA against 5 uA in ota2. Every mirror uses one finger width throughout. Both integrators now recover from outputs forced to 0 V and to 1.8 V, and from a 2 us supply ramp with every node at 0 V, at tt, slow and fast, in transients of integ1 driving integ2 and the quantizer.
