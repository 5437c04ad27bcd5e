# Release delay after a supply step at the slow corner

## Cause

After a 1 us step from 0 V at the slow corner, REF_OK rises 11.8 us after the supply passes the rising threshold, and only then does the timer start its count, so RST_N rises 50.8 us after the crossing against the 40 us allowed (48.4 us on the schematics). At the fast corner with the supply just above the rising threshold, the timer's trip follows VDD down and the delay is 9.4 us against the 10 us allowed. The timer's charge current is a copy of the core's, which moves with rhigh by a factor of 2.2 between the slow and fast corners, and with the MIM capacitor by 1.2 more, so the count alone spans 10.6 to 34.2 us.

## Attempt

The reset latch was changed so that the timer counts from CMP_OK alone and REF_OK enters only the release gate, with REF_OK low setting the latch only once the count is done. It did not help. At the slow corner VREF overshoots to 0.57 V during its start-up, above the tap at 1.14 V, so CMP_OK rose at 3.2 us, fell again at 8.5 us, and the count restarted at 14.4 us (47.8 us in all). The change was taken back.

## Spread

The timer's block bench, with a fixed bias copy in place of the core's, gave 29.4 to 38.5 us at the slow corner (sigma 2.13 us) and 12.6 to 15.0 us at the fast corner (sigma 0.56 us) in 30 mismatch samples each (`signoff sim` with a stretch row of 30 samples on the timer_delay bench, run outside CI, schematic). The slow corner's spread alone takes up most of the room between its 34 us and the 39 us that our rows allow.

## Open

A timer trip set by VREF rather than VDD would fix the low-supply case, and counting from CMP_OK needs a start-up whose overshoot stays under the tap. Both stay open, listed in signoff/pending with their figures.

The figures come from `signoff sim` runs of the release_step and release_hold benches on the schematics, and from the CI run of this revision on the extracted core.
