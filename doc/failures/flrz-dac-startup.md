# FLRZ DAC: reference held off after the supply ramp

With the follower-driven P reference, the DAC current reached 1% of its final value 16 us after the start of a 2 us supply ramp at tt. The P gate filter's MIM to vdd carries pgr up with the ramp, so the P reference stays off, and the follower can only pull pgr up. Its 340 kOhm load needed about 10 us to bring 15 pF down to the operating point. An NMOS diode from pgr to ib cut this to 11 us at tt but left 18 us at slow and -20 C, because it only takes pgr down to one threshold above ib. The fold's follower in the bias cell had the same problem with the PMOS mirror gates on pgate.

Each follower now has a start-up pull-down, an NMOS on pgr (pgate) driven by a weak inverter on ib (the fold node). It conducts until ib passes about 0.8 V and is off in operation, where a leak would only load the follower. The DAC current now settles within 1% at 4.9 us at tt, 6.6 us at slow and -20 C and 4.5 us at fast and 100 C, counted from the start of the ramp. Seen in transients of the bias cell and the DAC cell from a 2 us ramp with every node at 0 V and the testbench reference ramped with the supply.
