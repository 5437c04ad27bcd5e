# Crossings

The specification's three corners pair the slow process with -40 C and the worst-case resistor, MIM and HBT models, and the fast process with 85 C and the best-case ones. The crossings below take the other pairings that its ranges allow. `make crossings` runs each block's shortest bench once at each of them, on the drawn blocks' extracted netlists and the other blocks' schematics, with the configuration crossings/galvoltwatch.toml. Nothing here gates CI.

| Crossing | Process | Supply | Temperature | rhigh, MIM, HBT |
|---|---|---|---|---|
| slow_hot | ss | 1.14 V | 85 C | worst case |
| fast_low | ff | 1.14 V | 85 C | best case |
| fast_wcs | ff | 1.32 V | 85 C | worst case |
| slow_bcs | ss | 1.14 V | -40 C | best case |

The slow process at -40 C with the worst-case models is the specification's slow corner, which CI runs.

## At the crossing's supply

| Figure | Limit | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| Reference loop phase margin (refloop) | at least 45 deg | 66.2 | 69.3 | 64.6 | 57.1 |
| VREF (refloop) | | 0.5051 V | 0.5069 V | 0.5099 V | 0.5027 V |
| OTA offset in the loop (refloop) | | -0.23 mV | -0.63 mV | -1.05 mV | -0.17 mV |
| Reference settling after a 1 us step (startup) | at most 20 us | 19.0 us | 14.7 us | 16.4 us | 15.5 us |
| REF_OK after the step (startup) | | 11.5 us | 7.6 us | 8.2 us | 9.0 us |
| Comparator trip offset (cmp_trip) | | -0.003 mV | 0.31 mV | 0.27 mV | -0.16 mV |
| Comparator OUT with no bias (cmp_trip) | | 1.5% | 3.3% | 3.3% | 16.8% |
| Divider, code 0 to 7 falling trips (divider_taps) | | 0.989 to 1.087 V | 0.989 to 1.087 V | 0.989 to 1.087 V | 0.989 to 1.087 V |
| Timer delay with a fixed bias copy (timer_delay) | | 19.7 us | 13.5 us | 19.6 us | 14.4 us |
| RST_N on the power-up ramp (rst_powerup) | at most 10% of VDD | 0.006% | 0.009% | 0.009% | 0.004% |

## At 0.95 V

| Figure | Limit | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| VREF change from 1.2 to 0.95 V (headroom) | at most 3 mV | 0.39 mV | 0.09 mV | 0.09 mV | 1.04 mV |
| Comparator trip change from 1.2 to 0.95 V (headroom) | at most 2 mV | 0.002 mV | 0.020 mV | 0.020 mV | 0.003 mV |
| Reference loop phase margin at an operating point (refloop) | at least 45 deg | 66.3 | 69.5 | 64.8 | none |
| Comparator trip offset (cmp_trip) | | -0.04 mV | 0.35 mV | 0.35 mV | -0.21 mV |

Every block works at every crossing, and every figure that has a limit meets it. The reference settles in 19.0 us at slow_hot, 1 us inside its limit, which is the closest margin here.

At slow_bcs the loop bench's operating point at 0.95 V lands in the reference's second state (VREF 0.615 V, the OTA's inputs 20.6 mV apart), so it has no phase margin to print. This is the low-supply state of review case R17, which exists at the cold corners below about 0.9 V on a rising supply. The headroom bench, which comes down from 1.2 V in a transient as a supply does, finds the reference regulating at 0.95 V there, within 1.04 mV of its value at 1.2 V. Rows of our own hold the state's upper end (low_supply_latch) and show that no supply path inside 1.14 to 1.32 V enters it (latch_paths), so no row is added for this crossing.

The figures come from `make crossings` and a run of the headroom bench at the four crossings, on the circuit of commit a392229. The timer's row comes from a run of its bench at the four crossings (`signoff sim crossings/galvoltwatch.toml timer_delay`) after the timer was rebuilt around its rppd trip level. The delay there stays inside the 13.2 to 21.6 us that the bench gives over the slow and fast corners' mismatch samples, because rppd and the MIM capacitor move little with temperature.

## galvoltwatch_ret

The retention variant's configuration for the crossings is crossings/galvoltwatch_ret.toml. It holds the variant's three corners and the same four pairings at its own supplies, with the cells of the variant (the reused blocks of galvoltwatch, gvw_divider_ret, gvw_atb_ret and the new reference core and start-up leg). `make crossings` runs the block benches at every corner, at the corner's supply and at 0.72 and 0.99 V, then the reference loop and start-up, and the reference, OTA and comparator at 0.72 V.

| Crossing | Process | Supply | Temperature | rhigh, MIM, HBT |
|---|---|---|---|---|
| slow_hot | ss | 0.855 V | 85 C | worst case |
| fast_low | ff | 0.855 V | 85 C | best case |
| fast_wcs | ff | 0.99 V | 85 C | worst case |
| slow_bcs | ss | 0.855 V | -40 C | best case |

### Blocks at the crossing's supply

| Figure | Limit | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| OTA open-loop gain (ota_gain) | at least 40 dB, gvw_ota's own row | 40.0 | 39.4 | 41.3 | 43.5 |
| Comparator trip offset (cmp_trip) | | -0.15 mV | 0.25 mV | 0.23 mV | -0.25 mV |
| Comparator OUT with no bias (cmp_trip) | | 1.7% | 3.8% | 3.8% | 3.4% |
| Comparator delay during a 0.9 to 0.72 V fall (cmp_delay) | | 0.48 us | 0.34 us | 0.42 us | 0.40 us |
| Divider, code 0 to 7 falling trips (divider_taps) | | 0.748 to 0.822 V | 0.748 to 0.822 V | 0.748 to 0.822 V | 0.748 to 0.822 V |
| Divider tap lag during the fall (divider_taps) | | 0.23 us | 0.14 us | 0.23 us | 0.20 us |
| Timer delay with a fixed bias copy (timer_delay) | | 20.2 us | 13.3 us | 19.2 us | 16.9 us |
| RST_N on the power-up ramp (rst_powerup) | at most 10% of VDD | 0.005% | 0.005% | 0.005% | 0.003% |
| ATB switch on-resistance (atb_switch) | | 88 kOhm | 36 kOhm | 22 kOhm | 178 kOhm |

From 0.72 to 0.99 V the comparator's trip stays within 1 mV and the timer's delay within 13.2 to 23.4 us at every crossing. The OTA's gain at 0.72 V falls to 13.8 dB at fast_low and fast_wcs and 24.0 dB at slow_hot, on a bench that holds OUT at VDD - 0.42 V, and is 42.0 dB at slow_bcs. The block reuse notes give these figures for the variant's three corners too.

### Reference at the crossing's supply

| Figure | Limit | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| Reference loop phase margin (refloop) | at least 45 deg | 60.0 | 57.6 | no operating point | none |
| VREF (refloop) | | 0.4051 V | 0.4074 V | | 0.5611 V |
| OTA offset in the loop (refloop) | | -0.32 mV | -1.02 mV | | -156 mV |
| Reference settling after a 1 us step (startup) | at most 20 us | 40.2 us | 26.2 us | 34.4 us | 44.5 us |
| REF_OK after the step (startup) | | 18.3 us | 7.5 us | 8.4 us | 14.9 us |

These come from the first cut of gvw_ref_core_ret and gvw_startup_ret, still being designed, and the reference does not yet work at the crossings. The loop bench finds no operating point at fast_wcs, and at slow_bcs (as at the slow corner) its operating point lands off regulation, with VREF at 0.561 V and the OTA's inputs 156 mV apart. The start-up takes 26 to 54 us over all seven corners against 20 us.

### At 0.72 V

| Figure | Limit | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| VREF change from 0.9 to 0.72 V (headroom) | at most 3 mV | 1.18 mV | 5.88 mV | 6.10 mV | 4.72 mV |
| Comparator trip change from 0.9 to 0.72 V (headroom) | at most 2 mV | 1.14 mV | 0.47 mV | 0.18 mV | 0.05 mV |
| Reference loop phase margin at an operating point (refloop) | at least 45 deg | no operating point | 57.7 | 57.3 | none |
| Comparator trip offset (cmp_trip) | | -0.98 mV | 0.58 mV | 0.58 mV | -0.24 mV |

The comparator holds at every crossing and at the variant's three corners (a trip change of at most 1.14 mV). The reference is the first cut's: at the slow corner, whose row sets the 3 mV, its VREF moves by 26.0 mV, and 4.7 to 6.1 mV at tt, fast and three of the crossings. These limits bind only at the slow corner, and they are listed for the reference's design.

The figures come from the benches of `make crossings`, run two simulations at a time on the uncommitted working tree of 2026-12-26 (build/helper_blocks/ret_supply, ret_range, ret_reference and ret_low).
