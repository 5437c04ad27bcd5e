# galvoltwatch_ret: VREF's share of the hysteresis on 2 mV/us ramps

## Cause

With R_HYS set for 14.6 mV, as scaled from galvoltwatch, the threshold bench read 22.8 to 31.7 mV of hysteresis against 15 to 25 mV. The split of the hysteresis showed 5.5 to 11.5 mV from VREF, against 3.1 mV in galvoltwatch. VREF falls behind a ramping supply: the OTA must supply the charge of the gate-drain capacitance on VG (about 60 fF, most of it from the 54 um wide M1 to M3), and with its low bias that takes an offset worth 1.1 mV of VREF for each mV/us. After the bench's 1 us dip to 0.72 V, VREF also overshoots by up to 4.7 mV for 20 us while the slow loop recovers, which is where the rising trip is read.

## Fix

CVG went from 20 to 40 um. It ties VG more closely to VDD on fast edges, which cut the overshoot after the dip from 3.6 to 2.2 mV at tt and the brown-out excursion from 15.7 to 13.7 mV. R_HYS was then set for 6.4 mV, so the hysteresis on the bench is 15.9 to 24.0 mV at the three corners and three temperatures (signoff sim run build/lead_r3 of the working tree before this revision's commit). The comparator has no hysteresis of its own, so on a supply that moves slowly the hysteresis is R_HYS's share alone, 6.3 mV at code 4 (6.26 to 6.31 mV at tt, slow and fast on gvw_divider_ret's schematic block bench, `signoff sim` run build/ret_div_all), under the row's 15 mV, which the datasheet states and signoff/pending lists.
