# Release on the power-up ramp at the slow corner

## Cause

At the slow corner, -40 C, REF_OK rises only when a 50 us ramp reaches about 1.14 V, 2 us after the supply passes the rising threshold (1.08 V), because the reference settles slowly there (13.5 us after a 1 us step). In the cycle bench the supply goes on to 1.32 V, which lengthens the timer, and RST_N rises 38.3 us after REF_OK, about 40.4 us after the supply passed the rising threshold. The release bench, which starts from 0.95 V with the reference already settled, gives 34.2 us.

## Fix

The timer's trip no longer scales with VDD or with rhigh (note on the release delay after a step). In the CI run of commit 1436e0b the cycle bench releases 21.5 us after REF_OK and 20.1 us after the rising trip at the slow corner, against 38.3 us after REF_OK before.

The figures before the fix come from the CI run of its revision (cycle, release and startup benches, schematic), and those after it from the CI run named above, with the drawn blocks extracted.
