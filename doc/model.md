# Threshold model

The model computes the falling threshold at trim code 4 from figures that block simulations give at one corner, and sets it against the whole circuit's trip at the same corner. It is written in model/threshold_model.py and run by the model bench (model/model_bench.py), which signoff starts once a corner with the cells from the same netlist as every other row, gvw_ref_core, gvw_ota and gvw_cmp from their extracted layouts.

## Equations

The core forces VA and VB together through the OTA, so with the OTA's offset Vos = VA - VB

    VBG  = VBE1 + G dVBE - (1 + G) Vos,   G = R2/R1
    VREF = (R3/R2) VBG (1 + e)
    Vth  = (VREF + Vcmp) / k4

where e is what VREF holds beyond (R3/R2) VBG (the copy error of M3 and the voltage coefficient of the strings), Vcmp is the comparator's offset at the trip and k4 is the code-4 tap ratio with HYS low. Each source of spread then reaches the threshold through a gain that follows from the same terms:

| Source | Gain to the threshold |
|---|---|
| OTA offset, Q1's VBE | (1 + G) (R3/R2) (1 + e) / k4 |
| dVBE (Q8's VBE) | G (R3/R2) (1 + e) / k4 |
| VREF, relative (M3, the core's rhigh) | VREF / k4 |
| Comparator offset | 1 / k4 |
| Either half of the divider, relative | (1 - k4) Vth |

## Where each term comes from

Each deck is written by the bench into the corner's run folder from a template in benches/model_*.sp and includes the corner's header and netlist (the sensitivity deck a copy of the netlist with its step sources).

| Term | Deck | How |
|---|---|---|
| VBE1, dVBE, Vos, VREF | model_reference.sp | operating point of gvw_ref_core, gvw_ota and gvw_startup at the trip supply with stand-in loads on the bias outputs, as in the refloop bench (the blocks and hints are in model_loop.sp, which the mismatch deck shares) |
| OTA gain, simulated | model_reference.sp | a second operating point with 1 mV in series with the OTA's positive input |
| gm/Id of the OTA pair and load and of M1 to M3 | model_reference.sp | operating point, mean over the devices of each group |
| Each device's share of the reference's spread | model_mismatch.sp | a DC sweep in which each point steps one device, described under Spread |
| R1, R2A, R2B, R3 | model_resistors.sp | gvw_ref_core alone at 10 mV, mirror off, VQ8 held at 0 V through its hierarchical name |
| k4, Vcmp, gm/Id of the comparator | model_path.sp | gvw_divider and gvw_cmp with VREF and the comparator's bias current from the reference deck as ideal sources, the divider's supply swept for the trip |
| Comparator pair and load areas | netlist | W L summed over the devices on INP, and over the load devices on the mirror gate, halved for one side |
| Whole-circuit trip | model_whole.sp | the top level at code 4, powered up to the top of the supply range ({vtop}) and settled, then 2 mV/us from 30 mV above the model's threshold to 30 mV below it |

The block decks run at the middle of the falling threshold's window in the locked limits (1.045 V), because the threshold is by definition the supply at which the trip happens. The whole-circuit deck starts from the top of the supply range so that a part whose threshold lies above the corner's own supply still trips.

## Spread

The reference's spread is simulated at the run's corner. The bench copies the corner's netlist and puts a step source on every device of gvw_ref_core, gvw_ota and gvw_startup whose mismatch can move VREF: a 1 mV source in series with each MOS gate, which is the same as a change of its threshold, and beside one Q1 and one Q8 npn13G2 unit a current of 2% of the unit's own emitter current, which is the same as a change of its area at one VBE. Each source is live at one point of a DC sweep of a global node (model_mismatch.sp), so every point starts from the one before, and VREF at point k less VREF at the first point is device k's own effect. Dummies (drain and source on one net) are left out, and of the start-up block only the devices in a channel path from VG, whose leakage the OTA must supply.

Each MOS effect is scaled by the kit's delvto mismatch for that device's W L, read from the kit's mismatch library (3.9 mV um for NMOS, 2.2 mV um for PMOS), and each npn13G2 effect by the kit's 10% area sigma and the square root of its bank's unit count. Over k4 they become threshold sigmas, summed in power by group: the OTA pair, the OTA load, the OTA's sense branch and tail, M1 to M3, the core's bias copies, the start-up block and the npn13G2 units. The mobility (factuo) and geometry parts of the kit's MOS mismatch are not stepped. For the 10 um long devices of the loop each is a tenth or less of the threshold part by hand (0.035% of beta, 0.023 mV at the gate, against 0.23 mV for a 9/10 um PMOS of M1 at gm/Id 15), which adds under 1% to a sigma. The core's rhigh strings, the comparator and the divider take Pelgrom's law with the kit's coefficients and the corner's operating point: the strings with the offset budget's formula at the corner's VBE1, dVBE and G, the comparator's load weighted by its gm/Id over the pair's. The bench also prints the offset budget's all-Pelgrom total with the corner's operating point (sigma_pelgrom_mv) for comparison.

The yield is a Monte Carlo of the equation above with 100,000 draws and a fixed seed: VREF, the comparator's offset and k4 are each drawn from the sum of their contributors, and the share inside the specification's 1.00 to 1.09 V window is printed. The normal-law yield for the same mean and sigma is printed beside it as a check.

## Noise

The noise is an estimate from .noise and must be read as one. The header's KLU solver refuses .noise, so every deck with a noise analysis sets `.option sparse`, and the bench fails unless the log shows the sparse solver. Before any noise figure is trusted, one rhigh unit alone with no bias current is run through .noise and its density is compared with 4kTR at the corner's temperature (rhigh_noise_ratio, 1.000 at every corner in the runs below; the bench fails outside 0.9 to 1.1).

Three densities are referred to the threshold at each frequency: VREF's over k4, the divider and comparator together at the comparator's first stage over the gain from the divider's supply to that node, and the comparator alone at a second copy driven from a noiseless source. They are summed in power from 1 Hz up to the noise bandwidth of the comparator's first stage taken as one pole, pi/2 times its 3 dB bandwidth (180 to 420 kHz over the corners). A crossing is decided at the first stage, so noise above its bandwidth does not move the trip. The small-signal gain at the exact trip also peaks near 0.8 MHz, which we read as the second stage, held at its own switching point by the linearisation, feeding back through M5's gate-drain capacitance. In a real crossing that stage slews through its switching point in nanoseconds, so the band ends below the peak. Flicker noise below 1 Hz is left out. It would move the threshold over seconds, as a drift of the offset rather than as noise on one crossing.

VREF's own noise dominates. Its pole (R3 of 2.1 MOhm with the 1 pF VREF capacitor, about 75 kHz by hand) holds it within 0.06 mV of its value over the whole grid up to 1 GHz (0.87, 0.90 and 0.82 mV at tt, slow and fast).

## Figures

From the model bench in the CI run of commit 4662946 (`signoff run signoff/galvoltwatch.toml` in `.ci/run` on a clean clone), on the extracted gvw_ref_core, gvw_ota and gvw_cmp and the schematics of the other cells. The sigma of the 30 mismatch samples of vth_fall_mc stands beside the model's, from the same run.

| Figure | tt | slow | fast |
|---|---|---|---|
| Model threshold (vth_fall_v) | 1.0489 V | 1.0505 V | 1.0489 V |
| Whole circuit, same corner | 1.0456 V | 1.0467 V | 1.0458 V |
| Difference (error_mv) | 3.36 mV | 3.72 mV | 3.07 mV |
| Sigma, simulated at the corner (sigma_mv) | 9.59 mV | 9.27 mV | 10.16 mV |
| Sigma of the 30 samples of vth_fall_mc | 9.99 mV | 9.68 mV | 10.60 mV |
| Sigma, all Pelgrom | 8.59 mV | 8.11 mV | 9.13 mV |
| of which the npn13G2 units | 5.39 mV | 4.15 mV | 6.48 mV |
| OTA pair, OTA load | 5.53, 3.35 mV | 5.49, 3.24 mV | 5.55, 3.50 mV |
| M1 to M3 | 3.16 mV | 4.21 mV | 2.47 mV |
| comparator, core rhigh, divider | 2.47, 1.88, 1.17 mV | 2.49, 1.66, 1.17 mV | 2.46, 2.08, 1.17 mV |
| OTA sense and tail, start-up, bias copies | 0.25, 0.01, 0.05 mV | 0.25, 0.00, 0.04 mV | 0.27, 0.46, 0.06 mV |
| Monte Carlo yield (yield_pct) | 99.999% | 99.999% | 99.999% |
| Monte Carlo mean | 1.0488 V | 1.0504 V | 1.0488 V |
| Threshold noise, estimate (noise_mv) | 0.89 mV | 0.91 mV | 0.76 mV |
| of which VREF, divider, comparator | 0.86, 0.16, 0.18 mV | 0.89, 0.12, 0.13 mV | 0.75, 0.08, 0.11 mV |
| Noise band | 405 kHz | 222 kHz | 144 kHz |
| VREF | 0.5018 V | 0.5027 V | 0.5015 V |
| G | 9.330 | 9.333 | 9.228 |
| k4 | 0.47841 | 0.47840 | 0.47843 |
| OTA offset Vos | -0.066 mV | -0.143 mV | +0.316 mV |
| Comparator offset Vcmp | 0.001 mV | -0.167 mV | 0.321 mV |
| OTA gain, equation and simulated | 10.50, 11.56 | 10.51, 11.57 | 10.46, 11.52 |

The model sits 3.1 to 3.7 mV above the whole circuit at every corner. Two parts of that are known at the typical corner. The whole circuit's trip is taken on a 2 mV/us ramp, and the threshold bench allows about 0.5 us of comparator delay, which lowers a trip by about 1 mV. VREF also read 0.5014 V in the whole circuit just before the trip against 0.5020 V in the reference deck (a run of the first model's revision, commit 28df1b1), which is 1.2 mV at the threshold. The rest is not split. The simulated OTA gain is 10% above the equation's because VBE1 also falls with the core's current when the offset moves the PTAT current.

The model's sigma is 4% under the samples' at every corner, which is inside the 13% that a 30-sample sigma carries. It is also 1 mV above the all-Pelgrom figure, mostly because the simulated M1 to M3 term (3.16 mV at tt) is larger than the budget's Pelgrom figure for the same devices, which we have not split further. At the fast corner the npn13G2 units carry more than at the others, by the thermal voltage at 85 C, and the pull-down of the start-up block, short since R29, adds 0.46 mV through its leakage into VG. The OTA's offset at fast is now +0.32 mV against -0.64 mV before that fix, and the model's mean there sits within 0.1 mV of the typical corner's.

The bench took 4.3 core-minutes over the three corners in that run, most of it in the whole circuit's deck. The sensitivity sweep takes about 5 s a corner.

## Planted faults

tests/faults/gvw_ref_core_r1_short.patch draws R1 20 um short in layout/gvw_ref_core.py, which raises G from 9.33 to 10.70 and the threshold with it. Under it the model reads 1.112 to 1.145 V over the three corners, out of the window, so the model_threshold row fails and the fault check counts it caught (CI run of commit 4662946). At the slow corner this threshold lies above the corner's 1.14 V supply, which is why the whole-circuit deck powers up to the top of the supply range.

tests/faults/gvw_ref_core_r3_short.patch draws the seven left strips of R3 20 um short, so R3 and VREF fall by about 10%. The model reads 0.9472 and 0.9457 V at slow and fast under it, against 0.9441 and 0.9431 V for the whole circuit, but at tt the reference deck's operating point ends in NaN in the extracted npn13G2 units' thermal nodes (the extraction leaves them at the kit's default self-heating) and the bench stops, so the fault check does not count it caught (CI run of commit 4662946). It stays in as a listed miss in signoff/pending. With selft=0 on those units in the bench's copy of the netlist and the sensitivity sweep on the sparse solver, the R3 fault was caught at every corner, but under the R1 fault the sweep's operating point at tt then failed, so that change was not kept (review case R33).

## Retention variant

galvoltwatch_ret's model runs in the same bench, started as `model/model_bench.py --variant ret` by the variant's configuration. The bench then reads gvw_ref_core_ret, gvw_startup_ret and gvw_divider_ret in place of galvoltwatch's cells, the variant's top level and locked limits, and it runs the block decks at 0.79 V, the middle of the 0.755 to 0.825 V window.

### Equations

The OTA reads VA and VB through taps of R2A and R2B (VAS and VBS) at the fraction a, 27 of 36 units or 0.750. An offset Vos at its inputs therefore reaches VA - VB as Vos/a. M3 feeds a 21-unit string, and VREF is taken 14 units above VSS, so VREF is the branch current times the part of the string below the tap (R3' here):

    VBG  = VBE1 + G dVBE - (1 + G) Vos / a,   G = R2/R1
    VREF = (R3'/R2) VBG (1 + e)
    Vth  = (VREF + Vcmp) / k4

The OTA's gain to the threshold grows by 1/a, and the split adds one source of spread. A difference between the two taps' ratios moves VA - VB by the same share of VA. For each string da/a = (1 - a)(dRlow/Rlow - dRhigh/Rhigh), with each part's sigma by Pelgrom on its own area, and the two strings draw independently.

| Source | Gain to the threshold |
|---|---|
| OTA offset at its inputs | (1 + G) (R3'/R2) (1 + e) / (a k4) |
| R2A's tap ratio against R2B's, relative | VBE1 (1 + G) (R3'/R2) (1 + e) / k4 |

The other rows of the gain table hold with R3' for R3.

### What the bench reads

- model_loop.sp, model_reference.sp, model_resistors.sp and model_mismatch.sp have copies in benches/ret. The loop's instance lines read the taps, and its operating-point hints are given as a level at 27 C and a slope in temperature, because VA moves from 0.61 V at slow to 0.37 V at fast. The reference deck takes the OTA's offset as VAS - VBS and steps vos by a DC sweep from the first operating point. The sensitivity sweep runs on the sparse solver. The resistor deck reads R3' at VREF with M3 off, and a at VAS and VBS left open (tap_a, tap_b). The bench fails if the two ratios differ by more than 1e-4.
- The path and whole-circuit decks are galvoltwatch's templates with the variant's divider and top cell.
- M1 to M3 are the branches of PMOS on VG with the largest gate area. The extraction splits each into six 9 um fingers, narrower than the timer's 10/10 um copies, so the widest device no longer finds them. In galvoltwatch this picks the same 18 devices as before.
- Every npn13G2 instance of Nx = 2 is one unit with its own 10% area draw. The banks are also found inside gvw_hbt_array_ret when the core is simulated from its schematic.
- A live loop has VDD - VG between 0.15 and 0.6 V (M1 to M3 sit in weak inversion at about 0.29 V), and VA - VB within 2 mV as before.
- The whole circuit is held at the top of the supply range until 100 us and reaches the ramp's start at 110 us. The variant's reference settles about 80 us after a power-up at slow, -40 C (build/helper_model/diag).
- The offset budget takes the variant's drawn sizes: R1 of 584 um, R2A and R2B of 36 units, R3' of 14 units, 1060.95 and 1087.58 um2 of divider above and below the code-4 tap, and Q1 with 54% of its branch.

### Figures

From `signoff sim signoff/galvoltwatch_ret.toml model` at each corner, uncommitted working tree of 2026-12-26 on commit d2cdc7f, in build/helper_model/ret (tt), build/helper_model/ret_slow and build/helper_model/ret_fast, on the extracted gvw_ref_core_ret, gvw_ota and gvw_cmp and the schematics of the other cells.

| Figure | tt | slow | fast |
|---|---|---|---|
| Model threshold (vth_fall_v) | 0.7990 V | 0.7984 V | 0.8045 V |
| Whole circuit, same corner | 0.7931 V | 0.7922 V | 0.7993 V |
| Difference (error_mv) | 5.91 mV | 6.20 mV | 5.21 mV |
| Sigma, simulated at the corner (sigma_mv) | 9.65 mV | 10.06 mV | 9.55 mV |
| Sigma, all Pelgrom | 8.79 mV | 8.86 mV | 8.63 mV |
| OTA pair, OTA load | 5.65, 3.68 mV | 5.62, 3.69 mV | 5.58, 3.70 mV |
| npn13G2 units, M1 to M3 | 4.27, 4.13 mV | 3.52, 5.38 mV | 4.89, 3.33 mV |
| R2 tap ratio, core rhigh | 2.10, 1.19 mV | 2.66, 1.07 mV | 1.55, 1.27 mV |
| comparator, divider | 2.39, 0.82 mV | 2.40, 0.82 mV | 2.35, 0.82 mV |
| OTA sense and tail, start-up, bias copies | 0.26, 0.04, 0.11 mV | 0.19, 0.18, 0.08 mV | 0.25, 1.01, 0.11 mV |
| Monte Carlo yield (yield_pct) | 99.648% | 99.589% | 98.474% |
| Monte Carlo mean | 0.7989 V | 0.7983 V | 0.8044 V |
| Threshold noise, estimate (noise_mv) | 1.12 mV | 1.16 mV | 1.07 mV |
| of which VREF, divider, comparator | 1.11, 0.10, 0.14 mV | 1.12, 0.20, 0.22 mV | 1.06, 0.09, 0.15 mV |
| Noise band | 159 kHz | 354 kHz | 200 kHz |
| VREF | 0.4045 V | 0.4044 V | 0.4070 V |
| VBE1, dVBE | 0.4828 V, 55.2 mV | 0.6098 V, 42.4 mV | 0.3741 V, 66.6 mV |
| G | 9.951 | 10.000 | 8.432 |
| a (tap_ratio) | 0.74999 | 0.74999 | 0.75000 |
| k4 | 0.50619 | 0.50619 | 0.50627 |
| OTA offset at its inputs, VA - VB | -0.592, -0.790 mV | -0.400, -0.534 mV | -0.800, -1.066 mV |
| Comparator offset Vcmp | -0.099 mV | -0.228 mV | +0.250 mV |
| Threshold shift by the OTA's offset | +6.64 mV | +4.51 mV | +8.55 mV |
| OTA gain, equation and simulated | 11.22, 12.11 | 11.27, 12.18 | 10.69, 11.90 |
| e (mirror_error_pct) | -0.309% | +0.015% | -0.200% |

The model sits 5.2 to 6.2 mV above the whole circuit. At slow the whole circuit's VREF read 0.4019 V near the trip against 0.4044 V in the reference deck, which is 5 mV of threshold by itself (a copy of the whole-circuit deck that saves VREF, held at the top of the supply range to 150 us, in build/helper_model/diag). The rest is not split.

The variant's sigma is about 10 mV, as the plan's review expected, and the fast corner's mean sits 5.5 mV above the typical one, so the model's yield is 98.5 to 99.6% against the 99.9% stretch row. The OTA pair and load, M1 to M3 and the npn13G2 units carry most of the sigma, and the split of R2 adds 1.6 to 2.7 mV. The threshold noise (1.1 to 1.2 mV against the 1 mV stretch row) is VREF's own. The OTA's systematic offset (-0.4 to -0.8 mV at its inputs) shifts the threshold by 4.5 to 8.6 mV, against 0.7 mV in galvoltwatch at tt.

At fast the resistor deck reads G as 8.43 against 9.95 and 10.00, and R2A 1.2% below R2B, where galvoltwatch's G moves by 1% over the corners. We have not found why. vth_fall_v comes from the simulated VREF and does not depend on it, but the equation's gains, e and the Pelgrom rows at fast do.

The same bench on galvoltwatch (`signoff sim signoff/galvoltwatch.toml model --corner tt`) writes every deck as the same text before and after these changes (build/helper_model/base_ref and build/helper_model/base). Its figures agree digit for digit but for the whole circuit's trip, which moved by 1 uV (error_mv 3.36 to 3.359) with an edit of galvoltwatch's top level made between the two runs.
