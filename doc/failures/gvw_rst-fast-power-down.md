# gvw_rst: released state kept through a fast power-down

## Cause

A supply that falls in 1 us goes below what the logic needs before the comparator or the start-up block's REF_OK detector has turned, so the reset latch in gvw_rst was never set on the way down. Its nodes kept the released state as charge: q at 0 V, and q_n, DONE, RUN, ok, CMP_OK, REF_OK and RST_N at 0.16 to 0.24 V over a supply at 0 V, still there after 5 us at the slow corner and -40 C. When the supply returned, the PMOS pull-ups took those nodes up with VDD, the latch re-formed released, and M31 drove RST_N to VDD until REF_OK fell at 0.58 V.

The powercycle bench shows it on the circuit of commit ec5f354 (`signoff sim` with the drawn cores extracted and the other blocks from their schematics, build/pc_base2 and build/pc_ret_base):

| Row | tt | slow | fast |
|---|---|---|---|
| powercycle_reset, galvoltwatch | 0.034% | 100.04% | 0.047% |
| dip_reset, galvoltwatch | 0.25% | 99.04% | 0.20% |
| powercycle_reset, galvoltwatch_ret | 0.031% | 100.11% | 0.041% |
| dip_reset, galvoltwatch_ret | 0.14% | 98.84% | 0.13% |

Every earlier power-up deck started from a discharged circuit, and the cycle deck ended with a power-down that was never followed by a power-up, so none of them met the case. A fall of 3 us or slower sets the latch on the way down.

## Fix

gvw_rst has a supply-collapse hold that draws its energy from a charge store rather than from the supply:

- C7 (1 pF) is charged to VDD through M33 and M34, two 0.15/10 um PMOS in series whose gates are on collapse. They track a slow supply, and the store lags a 1 us fall by 0.4 to 0.5 V.
- M35, with its source and well on the store and its gate on VDD, turns on once VDD is 0.3 to 0.5 V under the store and pulls collapse up to it. M36 holds collapse low in operation. When collapse rises it also turns M33 and M34 off, so the store holds.
- collapse drives M37, which takes q_n low and sets the latch, and M38, which takes RST_N low. Both are NMOS whose gate sits near the store's 0.8 to 1.0 V while the supply is at 0 to 0.5 V, so they overcome the latch's PMOS at any supply the logic meets.

collapse falls again when the supply has risen to 0.25 to 0.45 V below the store. These levels, and the lag of the store, come from a block deck of the hold alone at the three corners, outside the project. The latch is set by then. In galvoltwatch_ret at the slow corner it clears once more at about 0.5 V, while REF_OK still carries its old charge, but the timer's bias comes from the reference, which is still starved, so DONE stays low and so does RST_N until REF_OK falls and sets the latch again. In operation collapse is low, M33 and M34 are on and M35 has no gate drive, so the hold costs only leakage.

After the fix (`signoff sim` on the final tree, build/v2 and build/v2r, and the same figures in the CI run of commit 381481c):

| Row | tt | slow | fast |
|---|---|---|---|
| powercycle_reset, galvoltwatch | 0.035% | 0.029% | 0.048% |
| dip_reset, galvoltwatch | 0.13% | 1.22% | 0.19% |
| powercycle_reset, galvoltwatch_ret | 0.032% | 0.022% | 0.041% |
| dip_reset, galvoltwatch_ret | 0.10% | 1.33% | 0.13% |

## Attempts

- A store of 216 fF met both rows for galvoltwatch and the power-cycle row for the variant, but the variant's dip at the slow corner still reached 98.8%. Through M33 and M34 the small store followed the fall of 0.855 V closely enough that VDD never got 0.4 V under it, so collapse did not rise. The 1 pF store lags far enough at every corner of both configurations.
- With M37 and M38 at L = 0.5 um the hold leaked 35 nA at the fast corner, 1.32 V and 85 C (operating point of the new devices alone). At L = 0.13 um they leak 3 nA. Most of the rest is gate current in M36 (12 nA). A shorter M36 leaks less but, in a block deck of the hold alone, let collapse fall during the dip's bottom at tt, so it was kept.

The supply current rises by under 20 nA: 3.50 uA against 3.49 uA at the fast corner's process, 1.2 V and 27 C, and 4.23 uA against 4.21 uA at its own 1.32 V and 85 C (build/v2 against the CI run of commit 7edc3a8).

## Limits

A copy of the dip deck with the bottom as a parameter, outside the project, was run at the slow corner on the final tree (build/v3_depth and build/v3r_depth):

- galvoltwatch: dips to 0.45 and 0.55 V hold RST_N under 0.12% of VDD. The hold rises for any supply under about 0.5 V there, and REF_OK covers the rest.
- galvoltwatch_ret: its store starts from 0.855 V, so the hold rises only below about 0.35 to 0.4 V. A dip to 0.35 V gives 1.2%, dips to 0.40, 0.45 and 0.50 V still give RST_N at 99% of VDD on the return, and one to 0.55 V is reset by REF_OK (0.03%). The datasheet lists this gap.

The same copy, with 2 and 3 us falls, a 10 us return or 10 us at 0 V, and the dip to 0.3 V at tt and -40 C and at slow and 27 C, held RST_N under 1.2% of VDD in every case (galvoltwatch, and galvoltwatch_ret's 2 and 3 us falls; build/v3_var).
