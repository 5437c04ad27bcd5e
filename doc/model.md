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
