# gvw_divider_ret: the tap lags the supply fall at the slow corner

## Cause

The first cut of gvw_divider_ret kept galvoltwatch's transmission-gate mux (0.5/0.5 um devices). During the 0.9 to 0.72 V fall the selected gate passes 0.40 V from a supply near 0.79 V, so its NMOS has about 0.39 V of VGS and its PMOS 0.40 V of VSG, both close to threshold at ss and -40 C. The tap then lagged the supply by 0.52 us at the slow corner (0.28 us in galvoltwatch), which takes a quarter of the assert time's margin.

## Fix

The variant's mux devices are 2/0.5 um. The lag is 0.32 us at the slow corner and 0.14 to 0.30 us elsewhere; a width of 1 um gave 0.38 us. The wider devices add junction capacitance to TAP, which the lag figure already includes.

The figures come from the divider_taps bench of crossings/galvoltwatch_ret.toml (build/helper_blocks/divtaps_try during the sizing and build/helper_blocks/ret_supply for the final sheet, uncommitted working tree of 2026-12-26), and galvoltwatch's from build/helper_blocks/base_divider_taps.
