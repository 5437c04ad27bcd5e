# Block reuse in galvoltwatch_ret

galvoltwatch_ret is galvoltwatch re-sized for a 0.9 V retention domain. Its reference core and start-up leg are new cells, and every other block was first run, unchanged, through its own block bench at the variant's levels: VREF 0.400 V, IB_CMP and IB_OTA at 0.75 of galvoltwatch's currents and IB_TMR at half. A block is reused where that bench holds from 0.72 to 0.99 V at the variant's three corners and at the crossings of its ranges. Two blocks did not hold and have _ret copies drawn by the same scripts with their own sizes.

| Block | In galvoltwatch_ret | Bench that shows it | Run folder |
|---|---|---|---|
| gvw_ota | reused, with the caveat below | ota_gain | build/helper_blocks/ret_supply, ret_range |
| gvw_divider | gvw_divider_ret, new taps for VREF 0.400 V | divider_taps | build/ret_div_all |
| gvw_cmp | reused | cmp_trip, cmp_delay | build/helper_blocks/ret_supply, ret_range |
| gvw_timer | reused | timer_delay | build/helper_blocks/ret_supply, ret_range |
| gvw_rst | reused | rst_powerup | build/helper_blocks/ret_supply, ret_range |
| gvw_atb | gvw_atb_ret, long-channel pass NMOS | atb_switch | gvw_atb in build/helper_blocks/reuse_supply, gvw_atb_ret in build/helper_blocks/ret_supply |

The benches are the block benches of galvoltwatch, copied to benches/ret where their fixed bias, VREF or cell name does not fit the variant, and run with crossings/galvoltwatch_ret.toml. gvw_ota and gvw_cmp are simulated from their extracted layouts and the other blocks from their schematics. Every run is on the uncommitted working tree of 2026-12-26 (commit d2cdc7f plus this work), and every run completed.

## Corners

| Corner | Process | Supply | Temperature | rhigh, MIM, HBT |
|---|---|---|---|---|
| tt | tt | 0.9 V | 27 C | typical |
| slow | ss | 0.855 V | -40 C | worst case |
| fast | ff | 0.99 V | 85 C | best case |
| slow_hot | ss | 0.855 V | 85 C | worst case |
| fast_low | ff | 0.855 V | 85 C | best case |
| fast_wcs | ff | 0.99 V | 85 C | worst case |
| slow_bcs | ss | 0.855 V | -40 C | best case |

Each bench runs at the corner's own supply (build/helper_blocks/ret_supply) and again at 0.72 and 0.99 V (build/helper_blocks/ret_range). The tables give the corner's supply, and the text the range.

## gvw_cmp

| Figure | tt | slow | fast | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|---|---|
| Trip offset (mV) | -0.09 | -0.25 | 0.23 | -0.15 | 0.25 | 0.23 | -0.25 |
| Trip shift from 0.9 to 0.72 V (mV) | 0.17 | 0.007 | 0.34 | 0.84 | 0.34 | 0.34 | 0.007 |
| OUT with no bias, share of VDD (%) | 2.1 | 3.4 | 3.8 | 1.7 | 3.8 | 3.8 | 3.4 |
| Supply current, OUT high (uA) | 0.118 | 0.103 | 0.172 | 0.122 | 0.169 | 0.172 | 0.103 |
| Delay from the tap crossing (us) | 0.36 | 0.37 | 0.35 | 0.37 | 0.34 | 0.35 | 0.37 |
| Delay at the corner's scaled bias (us) | 0.36 | 0.45 | 0.29 | 0.39 | 0.28 | 0.36 | 0.35 |
| Delay during a 0.9 to 0.72 V fall (us) | 0.43 | 0.53 | 0.34 | 0.48 | 0.34 | 0.42 | 0.40 |

The comparator holds. At 0.72 V the trip offset is within 1 mV at every corner (-0.98 mV at slow_hot), and the delay stays under 0.37 us, inside the 0.6 us that the brown-out budget gives the comparator. The trip shift at the slow corner, 0.007 mV, is far under the specification's 2 mV. With its 0.09 uA of bias the comparator draws 0.21 uA at tt after release, inside the variant's 0.30 uA.

## gvw_timer and gvw_rst

| Figure | tt | slow | fast | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|---|---|
| Timer delay (us) | 17.7 | 23.1 | 13.3 | 20.2 | 13.3 | 19.2 | 16.9 |
| Trip level (mV) | 111 | 77 | 144 | 153 | 138 | 176 | 63 |
| Ramp overdrive at DONE (mV) | 17.5 | 19.1 | 10.3 | 15.5 | 9.3 | 7.9 | 22.0 |
| EMPTY after RUN falls (ns) | 158 | 186 | 167 | 232 | 223 | 169 | 183 |
| RST_N on the power-up ramp, share of VDD (%) | 0.003 | 0.003 | 0.005 | 0.005 | 0.005 | 0.005 | 0.003 |

Half of galvoltwatch's timer bias halves the trip level across the rppd string (238 mV at tt in galvoltwatch) but leaves the 8 R C count, so the delay stays within the 11 to 39 us that the release rows keep. From 0.72 to 0.99 V the delay spans 13.2 to 23.4 us, the overdrive stays at 5.8 mV or more (fast_wcs, 0.72 V), and the capacitor empties within 65 ns. The timer's comparator works at the lower trip level, so the timer is reused. RST_N stays under 0.01% of VDD on the power-up ramp at every corner and supply. gvw_rst was run as its sheet stood in the working tree, with its output stage already changed for fast supply edges.

## gvw_ota

| Figure | tt | slow | fast | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|---|---|
| Open-loop gain at the corner's supply (dB) | 42.0 | 43.5 | 41.3 | 40.0 | 39.4 | 41.3 | 43.5 |
| Open-loop gain at 0.72 V (dB) | 31.0 | 42.0 | 13.8 | 24.0 | 13.8 | 13.8 | 42.0 |
| Systematic offset at the corner's supply (uV) | 85 | 529 | -480 | 251 | -595 | -480 | 529 |

The bench holds the inputs at 0.42 V and OUT at VDD - 0.42 V with 0.15 uA of bias. The gain meets gvw_ota's own 40 dB at the three corners and misses it by 0.6 dB at fast_low (ff, 0.855 V, 85 C). At 0.72 V it holds only at the cold corners. The specification asks for regulation at 0.72 V at the slow corner alone, where the gain is 42.0 dB, but OUT at VDD - 0.42 V is the hot corners' worst case, because VG sits higher where the core's PMOS need less VSG. gvw_ota is therefore reused on this bench, and the reference loop benches (refloop, headroom) with gvw_ref_core_ret must confirm it at fast_low and at the hot corners.

## gvw_divider_ret

xschem/divider_string.py writes both dividers from one set of functions, with the variant's constants under `--variant ret`. The string is 3.2 MOhm of 1 um rhigh. The code-4 tap is set for 0.790 V at VREF = 0.400 V, the codes are 10.5 mV apart, and R_HYS (26.1 kOhm at tt) gives 6.3 mV of hysteresis at code 4, all that a slowly moving supply sees, since the comparator has none of its own. The threshold bench splits galvoltwatch's 28.65 mV at tt into 22.84 mV from R_HYS and 5.8 mV from the comparator and VREF's move (build/helper_blocks/base_threshold and base_divider_taps). In the variant that share is larger on the threshold bench's 2 mV/us ramps after a dip, because its slower reference lags the supply and recovers from the dip (failure note on the variant's hysteresis), so R_HYS is set for 6.4 mV and the whole circuit reads 15.9 to 24.0 mV there (datasheet). The test taps keep galvoltwatch's margins scaled by 0.9/1.2: TLO reads low up to 1.16 V against the 1.05 V it must pass, and THI reads high down to 0.66 V against 0.73 V. The string draws 0.28 uA at 0.9 V and 27 C.

| Figure | tt | slow | fast | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|---|---|
| Falling trip, code 0 to code 7 (V) | 0.748 to 0.822 | 0.748 to 0.822 | 0.748 to 0.822 | 0.748 to 0.822 | 0.748 to 0.822 | 0.748 to 0.822 | 0.748 to 0.822 |
| Falling trip at code 4 (V) | 0.7902 | 0.7902 | 0.7901 | 0.7901 | 0.7901 | 0.7900 | 0.7902 |
| Hysteresis at code 4 from R_HYS alone (mV) | 6.30 | 6.31 | 6.26 | 6.28 | 6.26 | 6.31 | 6.24 |
| Hysteresis at codes 0 and 7 (mV) | 5.3, 7.1 | 5.3, 7.1 | 5.3, 7.0 | 5.3, 7.1 | 5.3, 7.0 | 5.3, 7.1 | 5.2, 7.0 |
| TLO trip, HYS low and high (V) | 1.160, 1.178 | 1.160, 1.179 | 1.160, 1.178 | 1.160, 1.178 | 1.160, 1.178 | 1.160, 1.178 | 1.160, 1.178 |
| THI trip, HYS low and high (V) | 0.660, 0.664 | 0.660, 0.664 | 0.660, 0.664 | 0.660, 0.664 | 0.660, 0.664 | 0.660, 0.664 | 0.660, 0.664 |
| String current at 0.9 V (uA) | 0.282 | 0.194 | 0.450 | 0.258 | 0.450 | 0.280 | 0.321 |
| HYS switch on-resistance at 0.72 V (Ohm) | 604 | 945 | 439 | 771 | 439 | 424 | 945 |
| Tap lag during the 0.9 to 0.72 V fall (us) | 0.21 | 0.32 | 0.14 | 0.23 | 0.14 | 0.23 | 0.20 |

The table is from `signoff sim crossings/galvoltwatch_ret.toml divider_taps` at the seven corners on the divider's schematic as committed (build/ret_div_all). The HYS switch is twice galvoltwatch's width to stay under 1 kOhm at 0.72 V, 2.5% of R_HYS (38.0 kOhm) at the slow corner. The mux devices are four times galvoltwatch's width, because at 0.5 um they let the tap lag the supply fall by 0.52 us at the slow corner (the note on the divider's tap lag). The whole circuit's hysteresis on ramps is the threshold bench's row of galvoltwatch_ret.

## gvw_atb_ret

| Figure | tt | slow | fast | slow_hot | fast_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|---|---|
| gvw_atb on-resistance (kOhm) | 254 | 26,024 | 31 | 1,159 | 98 | 31 | 26,024 |
| gvw_atb_ret on-resistance (kOhm) | 40 | 178 | 22 | 88 | 36 | 22 | 178 |
| gvw_atb_ret leakage into VREF, off (pA) | 0.38 | 0.03 | 42.5 | 2.3 | 42.1 | 42.5 | 0.03 |
| gvw_atb_ret leakage into VREF, on (pA) | 2.8 | 0.08 | 83.5 | 6.1 | 54.8 | 83.5 | 0.08 |

galvoltwatch's switch is nearly off at the slow corner with VREF at 0.40 V, so the self-test's 2 pF bus could not follow VREF within the 8 cycles of ATB_EN (the note on the variant's ATB switch). gvw_atb_ret has 0.5/0.5 um pass NMOS in place of 0.3/0.13 um and is otherwise the same T-switch. At 0.99 V it measures 22 to 37 kOhm. At 0.72 V it reaches 12.7 MOhm at the slow corners, which is below the falling threshold, where the self-test is not read.

## What is not covered

- The reference core and start-up leg are the variant's own cells and are not part of this study; the crossing notes give their benches at the variant's corners.
- The benches drive each block from ideal bias sources set to the variant's levels. The whole-circuit benches of galvoltwatch_ret are what confirm the blocks together.
