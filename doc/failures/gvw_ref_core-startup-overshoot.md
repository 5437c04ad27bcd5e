# Doubled bipolar array: VREF overshoot after start-up

## Cause

With 32 and 256 units in place of 16 and 128, the Q8 bank and its node VQ8 carry about twice the capacitance. After the start-up leg lets go at VREF near 0.40 V, VQ8 lags VA, so the OTA sees VB below VA and pulls VG further down. VREF overshot to 0.85 V at the slow corner and settled within 1% only after 24.8 us, against the 20 us allowed.

## Fix

The VA capacitor, which slows VA against the bipolar node, grew from 18 x 18 um to 25 x 25 um (0.94 pF). The overshoot fell to 0.57 V and the slow corner settled in 16.6 us, with the phase margin at 51.5 deg. At 21 um the settle was 20.0 us and at 30 um 29.5 us, since a larger capacitor turns the overshoot into a slow undershoot.

## Second failure

The drawn array adds about 0.58 pF of wiring to VQ8 and 0.15 pF to VA. On the extracted core VREF overshot to 0.80 V again and settled in 26.2 us at the slow corner. A sweep of the VA capacitor on that netlist gave 20.7 us at 28 um, 21.3 us at 29 um and 28.8 us at 31 um.

The figures come from `signoff sim` runs of the startup bench at the slow corner, and runs of its deck by hand with the capacitor changed.

## Second fix

The array's layout was redrawn with fewer and shorter VQ8 tracks (0.35 pF of wiring) and a single VA strap (0.08 pF). On that netlist the VA capacitor was swept again (18.5 us at 26 um, 19.4 us at 27 um, 18.9 us at 28 um, 21.6 us at 29 um) and set to 26 um square (1.0 pF). The slow corner then settles in 18.2 us with the phase margin at 50.9 deg, and 19.0 us at the slow process with 85 C (doc/crossings.md). Both figures are closer to their limits than we would like, and the settle is set by a slow tail of a few millivolts after the overshoot rather than by the overshoot itself.
