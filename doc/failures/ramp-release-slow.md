# Release on the power-up ramp at the slow corner

## Cause

At the slow corner, -40 C, REF_OK rises only when a 50 us ramp reaches about 1.14 V, 2 us after the supply passes the rising threshold (1.08 V), because the reference settles slowly there (13.5 us after a 1 us step). In the cycle bench the supply goes on to 1.32 V, which lengthens the timer, and RST_N rises 38.3 us after REF_OK, about 40.4 us after the supply passed the rising threshold. The release bench, which starts from 0.95 V with the reference already settled, gives 34.2 us.

## Fix

The timer's trip no longer scales with VDD or with rhigh (note on the release delay after a step). On this revision the cycle bench releases 21.4 us after REF_OK at the slow corner.

The figures before the fix come from the CI run of its revision (cycle, release and startup benches, schematic); those after it from `signoff sim` runs on this revision with the drawn blocks extracted.
