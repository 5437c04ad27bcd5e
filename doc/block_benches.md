# Block benches

Each block has a short bench of its own that no sign-off row reads. `make blocks` runs them at the tt, slow and fast corners, gvw_cmp from its extracted layout and the other blocks from their schematics, and the figures below are from that run on commit 1436e0b. They gate nothing, and every run completed.

## gvw_cmp

| Figure | tt | slow | fast |
|---|---|---|---|
| Trip offset at 1.2 V, input-referred (mV) | 0.015 | -0.156 | 0.267 |
| Trip shift from 1.2 V down to 0.95 V (mV) | 0.027 | 0.069 | 0.056 |
| OUT with no bias, share of VDD (%) | 1.7 | 17.8 | 3.3 |
| Delay from the tap crossing to OUT (us) | 0.32 | 0.32 | 0.31 |
| Delay at the corner's scaled bias (us) | 0.32 | 0.38 | 0.26 |
| Delay during a supply fall (us) | 0.35 | 0.42 | 0.29 |

OUT with no bias at the slow corner, -40 C, is 17% of VDD, which a logic input still reads as low; the note on the comparator's zero-bias default gives the cause.

## gvw_divider

| Figure | tt | slow | fast |
|---|---|---|---|
| Falling trip, code 0 to code 7 (V, with VREF 0.50 V) | 0.989 to 1.087 | 0.989 to 1.087 | 0.989 to 1.087 |
| Code-4 tap ratio | 0.47841 | 0.47840 | 0.47843 |
| Hysteresis at code 4 from R_HYS alone (mV) | 22.8 | 22.9 | 22.7 |

The whole circuit's hysteresis is 26.7 to 30.4 mV in the threshold bench. That bench splits it at each corner and temperature (CI run of commit 1436e0b): the tap ratio's change between the two trips gives 16.6 to 21.9 mV, the comparator's input at the two trips 5.0 to 7.9 mV (its delay on the 2 mV/us ramps and its kickback), and VREF's move between the trips 2.6 to 3.4 mV. In the run before it VREF's move reached 7.2 mV at the slow corner and -40 C, where the first cut's timer was still counting through the falling sweep.

## gvw_timer

| Figure | tt | slow | fast |
|---|---|---|---|
| Delay with a fixed bias copy (us) | 16.54 | 20.46 | 13.41 |
| Trip level across the rppd string (mV) | 238 | 172 | 292 |
| Ramp overdrive at DONE (mV) | 17.7 | 16.8 | 21.8 |
| EMPTY after RUN falls (ns) | 99 | 100 | 107 |
| Ramp left when EMPTY rises (mV) | 0.03 | 0.02 | 0.06 |
| Discharge to 10 mV (ns) | 13.8 | 14.4 | 12.0 |

The delay is 8 R C, set by the rppd string and the MIM capacitor, and the overdrive is the comparator's delay on the ramp. In 30 mismatch samples (`signoff sim` with `--samples 30` on the same commit) the delay spans 19.58 to 21.23 us at the slow corner and 13.07 to 13.83 us at the fast corner. The trip level moves by about 15 mV (sigma) with the timer's copy of I0, but the ramp current moves with it, so the delay does not.

## gvw_rst

| Figure | tt | slow | fast |
|---|---|---|---|
| RST_N on a 0 to 1.32 V ramp with its inputs at their zero-bias defaults, share of VDD (%) | 0.005 | 0.004 | 0.009 |
