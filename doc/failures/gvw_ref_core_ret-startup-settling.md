# gvw_ref_core_ret: the reference settles in 28 to 46 us, not 20 us

## Cause

The loop's unity-gain frequency is 29 to 34 kHz, against 41 to 53 kHz in galvoltwatch. The variant's core runs at half galvoltwatch's current and twice its resistances, so the non-dominant poles at VA, VB and the split's taps sit about twice as low, and a faster loop loses its phase margin (a doubled OTA bias gave 12 to 32 deg). During the start-up the pull-down holds VG low against the OTA, so the core runs 35 to 45% above its current and VREF reaches 0.54 to 0.58 V. When REF_OK rises the OTA's output, held at its rail, lifts VG past its final value, VREF falls to 0.30 to 0.34 V and the loop takes another 15 to 20 us to settle.

## What was tried

- The start-up clamp MD at 135, 180 and 270 um against 90 um, to land the forced current nearer the target: settling 45, 47 and 72 us at slow, and at 180 and 270 um the slow corner never left its start-up state.
- The start-up sink RSU as two and three units in series against one: REF_OK rose later and settling took 49 to 89 us.
- CVA at 50 um with the split's bypass capacitors, at the design's OTA bias and at 1.25 times it: settling 43 to 44 us at tt and 76 us at slow, as VA charged more slowly at the start.
- CVG at 40 um, kept for the supply-ramp errors (see the hysteresis note): settling 34.3 us at tt against 28.6 us with 20 um.

## Status

The row stays open. The threshold and trim benches hold the supply for the variant's start-up allowance (ref_settle, 70 us, from benches/ref_settle_ret.spice) before they measure, and the variant's headroom deck runs 60 us later than galvoltwatch's. The start-up figures are from the startup bench (signoff sim run build/lead_r2 of the working tree before this revision's commit); the trials were run on a netlist written by a sizing script outside the project.
