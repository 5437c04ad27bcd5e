# Supply current at the fast corner's own supply

## Cause

The locked row holds the supply current at 1.2 V and 27 C, where the fast process drew 3.58 uA. At the fast corner's own 1.32 V and 85 C the same bench gave 4.31 uA, over the 4 uA a user budgets. Split by block at that point (supply bench with an ammeter on each block's VDD): reference core and its bias copies 1.89 uA, divider string 0.70 uA, OTA 0.53 uA, release timer 0.40 uA, start-up 0.38 uA, comparator 0.32 uA, reset latch, test-bus switch and buffers 0.10 uA. The core's PTAT current and the rhigh strings' negative temperature coefficient both push the current up at the hot end.

## Attempts

Each was run on the supply bench at the fast corner, 1.32 V and 85 C, and on the benches named, at one corner at a time.

| Change | Current | What else moved | Kept |
|---|---|---|---|
| Divider string 9 MOhm in place of 3 MOhm, every piece three times as long | 3.76 uA (with the timer change below) | The tap's time constant with the comparator's input, which the comparator's first stage multiplies near the trip, delayed the assert time to 2.10 to 2.54 us against 2 us (brownout bench), and the thresholds read 2.4 mV lower on the 2 mV/us ramp | no |
| Every current of the release timer halved (its bias copy at 0.5/10 um), divider at 6 MOhm | 3.83 uA | The comparator's first stage slews M17's 32 um2 gate on half the current, and the release delay at the slow corner rose from 20.3 to 23.3 us, which would take the release after a 1 us step past the 39 us of its row | no |
| The timer's trip string takes 2 I0 through pieces twice as long in place of 4 I0, which keeps its 8 R C count | 4.21 uA | release delay at slow 20.31 us against 20.34 us | yes |

The row stays open in signoff/pending. The rest of the current is in blocks whose bias the drawn core sets (the OTA's and the comparator's bias diodes, the core's own branches), so the next step is a bias copy for the OTA at half its present size with the OTA's mirrors ratioed to keep its tail, which changes the drawn core.
