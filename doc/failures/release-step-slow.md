# Release delay after a supply step at the slow corner

## Cause

After a 1 us step from 0 V at the slow corner, REF_OK rises 11.8 us after the supply passes the rising threshold, and only then does the timer start its count, so RST_N rose 50.8 us after the crossing against the 40 us allowed (48.4 us on the schematics). At the fast corner with the supply just above the rising threshold, the timer's trip followed VDD down and the delay was 9.4 us against the 10 us allowed. The timer's charge current was a copy of the core's, which moves with rhigh by a factor of 2.2 between the slow and fast corners, and with the MIM capacitor by 1.2 more, so the count alone spanned 10.6 to 34.2 us.

## First attempt

The reset latch was changed so that the timer counts from CMP_OK alone and REF_OK enters only the release gate, with REF_OK low setting the latch only once the count is done. It did not help. At the slow corner VREF overshoots to 0.57 V during its start-up, above the tap at 1.14 V, so CMP_OK rose at 3.2 us, fell again at 8.5 us, and the count restarted at 14.4 us (47.8 us in all). The change was taken back.

The old timer's block bench, with a fixed bias copy in place of the core's, gave 29.4 to 38.5 us at the slow corner (sigma 2.13 us) and 12.6 to 15.0 us at the fast corner (sigma 0.56 us) in 30 mismatch samples each.

## Fix

The count no longer depends on the core current, on rhigh or on VDD. The timer copies the core's current I0 twice, I0/2 into the 0.97 pF ramp capacitor and 4 I0 into a 1.87 MOhm rppd string, and a PMOS-input comparator trips when the ramp passes the string's voltage. The delay is then 8 R C. rppd moves by 1.22 between its corners and by 170 ppm/K, against 1.67 and -2300 ppm/K for rhigh, so the count spans only about 1.5 between the fast and slow corners, and the trip level (0.15 to 0.32 V) does not follow VDD. A Schmitt trigger after the comparator squares its output into DONE, and RUN low holds the comparator in its counting state, so a short reset pulse cannot leave DONE high.

The shorter count leaves room at the slow corner for the reference's start-up. There VREF still overshoots to 0.68 V after a step, and CMP_OK rises for the last time 16.6 us after the crossing; the count then runs 20.5 us.

| Release delay (us) | fast | tt | slow |
|---|---|---|---|
| release bench, 10 mV/us crossing | 13.34 | 16.43 | 20.34 |
| 1 us step from 0 V | 22.41 | 27.72 | 37.11 |
| 3 ms ramp | 13.29 | 16.51 | 20.48 |
| 1 mV/us through the rising threshold | 13.29 | 16.51 | 20.48 |

In 30 mismatch samples the step at the slow corner gives 35.98 to 37.82 us (sigma 0.44 us). The timer's block bench gives 19.58 to 21.23 us at the slow corner (sigma 0.43 us) and 13.07 to 13.83 us at the fast corner (sigma 0.17 us).

The figures before the fix come from `signoff sim` runs of the release_step and release_hold benches on the schematics and from the CI run of commit a392229 on the extracted core. The table after it comes from the CI run of commit 1436e0b, with the drawn blocks extracted. The mismatch figures come from `signoff sim` runs of the release_step bench (with trtol 7, which moved the nominal slow figure by less than 0.001 us) and of the timer_delay bench on that commit's circuit, made while the timer was designed.
