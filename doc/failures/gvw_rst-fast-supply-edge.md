# gvw_rst: RST_N pulled up during a fast supply edge

## Cause

With the supply switched on from 0 V in 200 ns or less, RST_N rose to 20.6% of VDD (200 ns) and 35.5% (20 ns) at VDD = 0.5 V, against the 10% allowed, at the typical corner. Edges of 500 ns and longer held it under 0.7%.

The release gate's output release_n drives the gates of both output transistors, and M32 (2 x 4 um) puts about 120 fF on it. During a fast edge the NAND's pull-ups M27 and M28 see gates (q_n, DONE) that are still resolving and are only weakly on at 0.3 to 0.5 V, so release_n lagged far behind VDD (0.05 V at VDD = 0.4 V, 0.32 V at 0.5 V on the 200 ns edge). M32 was then off, while M31 had almost the whole supply across its gate and pulled RST_N up. M31 is the device that lifts RST_N. On the 20 ns edge the same lag left RST_N above 10% of VDD until VDD passed 0.5 V.

## Fix

Two MIM capacitors of 216 fF (12 x 12 um) were added to the output stage:

- C5 from release_n to VDD, so that release_n follows a fast supply edge, at about 0.85 of it. M32 is then on and M31 off from the start of the edge.
- C6 from RST_N to VSS. Once M32 is on, its gate charge couples the rise of release_n into RST_N. With C5 alone RST_N still reached 17.8% at 20 ns, and with C5 and a 96 fF C6 it reached 9.6%.

A 3 x 3 um PMOS capacitor in place of C5 lifted release_n to only half of VDD (18.4% on RST_N), because it is depleted, not inverted, below the PMOS threshold, which is where the edge matters.

The two capacitors add load to the release gate and to the output inverter. M27 and M28 now charge M32's gate and C5 on assertion, and M31 charges C6 on release. Both take tens of nanoseconds against a release delay of 10 to 40 us and an assertion time of 2 us.
