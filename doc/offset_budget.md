# Offset budget of the falling threshold

The falling threshold is VREF divided by the code-4 tap ratio k4 = 0.47844, so every offset in the reference and the comparator reaches it through a known gain. We split each pair and mirror into its deterministic part, which is the same on every die and moves with process and temperature, and its statistical part, which is sized by Pelgrom's area law from the kit's mismatch coefficients. The specification's window is 1.00 to 1.09 V around 1.045 V. We keep 10 mV of it for process and temperature and 35 mV for mismatch, so the threshold sigma must stay at or under 10 mV (3.5 sigma), which rows of our own hold at every corner (galvoltwatch budgets, Threshold).

## Gains to the threshold

VBG = VBE1 + G dVBE with G = R2/R1 = 9.33, and VREF = (R3/R2) VBG = 0.50 V. A change of VBG reaches the threshold times (VREF/VBG)/k4 = 1.017.

| Source | Path | Gain to the threshold |
|---|---|---|
| dVBE (Q8 against Q1) | times G, then VBG | 9.49 |
| OTA input offset | adds to dVBE, and to VBE1 through R2 | 10.51 |
| VBG, relative error | VREF/k4 | 1.045 V per unit |
| Comparator input offset | 1/k4 | 2.09 |
| Either half of the divider, relative error | (1 - k4) times the threshold | 0.55 V per unit |

The model bench finds the OTA's gain 10% higher in simulation, 11.43 to 11.57 over the corners against 10.46 to 10.51 from the equation, because VBE1 also falls with the core's current when the offset moves the PTAT current (Threshold model, Figures), so the OTA terms below are about 10% low. The OTA's offset therefore costs about ten times its value, while the comparator's costs twice its value. That is why the OTA pair carries most of the area and the comparator pair is small.

## Deterministic offsets

The code-4 tap is placed from the simulated VREF (the divider generator takes `--vref`), so the typical corner's systematic offsets are absorbed in the tap. What remains moves with process and temperature.

| Pair or mirror | Deterministic offset | Threshold shift | Run |
|---|---|---|---|
| OTA, VA less VB with the loop closed | -0.01 mV (tt), -0.11 mV (slow), +0.38 mV (fast) | under 1.2 mV at tt and slow, about -4 mV at fast; see below | refloop bench, `ota_offset_mv`, extracted core |
| Comparator, input-referred trip | shift 0.015 mV from 1.2 V down to 0.95 V (slow) | under 0.1 mV | headroom bench, slow corner, extracted core |
| M3 against M1 and M2 | drain voltages 0.67 V and 0.70 V at L = 10 um | well under 0.1 mV, not measured | none |
| Divider, drawn against target ratio | 0.47844 against 0.47847 | -0.06 mV | divider generator's printout |

The OTA's residual at the fast corner was not its own. The start-up block's pull-down on VG, two 1/1 um NMOS gated off once the core runs, leaked 3.5 nA at the fast corner and 85 C, because a long channel has the lower threshold in this kit, and the OTA took an offset of about 0.38 mV per nA to supply it. With the pull-down at 2/0.13 um the leakage is 0.74 nA and the fast corner's threshold sits within 1 mV of the typical corner's at every temperature (gvw_startup failure note).

Taken together, the deterministic spread of the falling threshold over the three corners and -40, 27 and 85 C is 1.0456 to 1.0505 V, 4.9 mV, against the 10 mV that the budget keeps for it (threshold bench, CI run of commit 4662946, extracted core), and 11.3 mV before the start-up fix (CI run of commit 28df1b1). The slow corner's hot end is now the highest. The mismatch samples' means follow (1.0467 V at tt, 1.0482 V at slow, 1.0469 V at fast), and the window holds them with the spread below.

## Statistical offsets

Coefficients, 1 sigma per device, from the kit's mismatch models: NMOS 3.9 mV um, PMOS 2.2 mV um, every npn13G2 instance 10% of its area whatever its Nx, and rhigh 0.048 um/sqrt(W L) in relative value. The table is printed by `python3 model/offset_budget.py` with the drawn sizes.

| Contributor | Sizing | Threshold sigma (mV) |
|---|---|---|
| npn13G2 area | Q1 32, Q8 256 units, 10% each | 5.04 |
| OTA pair | NMOS 3.5/40, 0.47 mV | 4.90 |
| OTA load | PMOS 4/20, gm ratio 0.45 | 1.64 |
| M3 against M1 and M2 | PMOS 54/10, gm/Id 15 | 1.82 |
| M1 against M2 | error lands in Q1 (48% of the branch) | 1.03 |
| R1, R2A, R2B, R3 | rhigh, 0.048 um / sqrt(W L) | 1.87 |
| Comparator pair and mirror | NMOS 6/4, times 2.09 | 2.42 |
| Divider ratio | rhigh 1 um units | 1.17 |
| Total (root sum of squares) | | 8.20 |

## Split by simulation

The first cut's samples gave 12.4 mV against a budget of 9.35 mV, so we split the reference's spread by simulation. `model/mismatch_split.py` runs the reference alone (gvw_ref_core, gvw_ota and gvw_startup with the comparator's and timer's bias loads) at an operating point, in 200 mismatch samples a device group, with the kit's mismatch switched off (mm_ok=0) on every device outside the group. VREF's sigma times 1/k4 is the group's share of the threshold sigma. `make split` runs it at the typical corner. A run at the slow corner was stopped: some of its samples' operating points land off regulation (VREF up to 0.532 V against a median of 0.502 V), which gave 15.3 mV for all devices where the threshold bench's 30 transient samples give 10.6 mV, so a split at the other corners needs a transient or a check of VA against VB first. The comparator and the divider are not in this run, and the Pelgrom figures stand in for them.

| Device group | First cut, tt | Drawn sizes, tt | Budget, drawn sizes |
|---|---|---|---|
| All devices of the reference | 9.86 | 9.39 | 7.74 |
| npn13G2 units | 7.78 | 4.98 | 5.04 |
| OTA pair | 5.38 | 5.53 | 4.90 |
| OTA load | 3.53 | 3.63 | 1.64 |
| OTA sense copy and tail | 0.19 | 0.19 | |
| M1 to M3 | 3.48 | 3.48 | 2.09 |
| Bias copies | 0.04 | 0.04 | |
| Core rhigh | 2.33 | 2.38 | 1.87 |
| Start-up | 0.04 | 0.04 | |

Figures are threshold sigma in mV (`model/mismatch_split.py --corner tt --samples 200`, schematic netlists of this revision and of the first cut). With the comparator (2.42 mV) and the divider (1.17 mV) the drawn sizes give about 9.8 mV.

The split shows where the budget was short. The OTA load's share is 2.2 times the budget's, which a gm ratio to the pair near 1 rather than 0.45 would give, as when both run in weak inversion. The mirror's share is 1.7 times the budget's, which gm/Id near 25 rather than 15 would give, and the budget also leaves out current-factor mismatch. The bipolar term was 13% over the budget in the first cut, of which the unit's VBE spread (3% above VT x 0.1, vbe_spread row) explains a quarter. These readings of the split are not checked by a run of their own.

## Sizing steps

The bipolar array was the largest term and the one with no cost to the loop, so it went first: Q1 and Q8 grew from 16 and 128 units to 32 and 256, which halves the units' current. VBE falls by VT ln 2, so G rose from 9.0 to 9.33 (R1 from two 162.25 um units to two 156.46 um pieces) to keep the zero-TC point and VREF, and the VA capacitor grew from 18 to 26 um square to hold the start-up. The split took the term from 7.78 to 4.98 mV.

Other steps were tried and taken back, each with the refloop, startup and headroom benches at the slow corner on the schematics:

| Step | Threshold sigma of the reference, tt | Result at slow | Kept |
|---|---|---|---|
| The 32 and 256 unit array with OTA pair 7/10 x 4, load 16/10 x 2, M1 to M3 36/10 x 3 and the copies doubled | 7.92 mV | phase margin 37.5 deg, settle 45.6 us, headroom 5.2 mV | no |
| OTA pair 7/10 x 4 alone, first-cut array | | phase margin 34.2 deg, settle 29.3 us | no |
| The array with OTA pair 3.5/10 x 8 | | phase margin 40.1 deg, settle 43.3 us, headroom 6.7 mV | no |
| The array with OTA load 8/10 x 2, VA capacitor 25 um | | phase margin 46.7 deg, settle 20.5 us | no |
| Q1 12 and Q8 288 units (ratio 24), G = 5.8 | | the loop settled at VREF 0.81 V with 71 mV of OTA offset | no |
| Q1 32 and Q8 256 units, VA capacitor 25 um | 9.06 mV | phase margin 51.5 deg, settle 16.6 us, headroom 0.68 mV | yes |

The OTA pair and load set the loop's non-dominant poles, so a larger pair costs phase margin that the 45 deg limit and the 20 us settling limit do not leave (the notes on the larger OTA pair and on the start-up overshoot give the figures). The ratio-24 array would have cut every term that passes through G by a third, but it gave the reference a second operating point inside the supply range, and it needs its own loop design.

## Against the mismatch samples

The vth_fall_mc row runs the threshold bench in 30 mismatch samples at each corner with fixed seeds, and the vth_fall_sigma row holds their sigma at 10 mV at most.

| Corner | Mean | Sigma | Lowest sample | Highest sample |
|---|---|---|---|---|
| tt | 1.0467 V | 9.99 mV | 1.0219 V | 1.0667 V |
| slow | 1.0482 V | 9.68 mV | 1.0248 V | 1.0649 V |
| fast | 1.0469 V | 10.60 mV | 1.0202 V | 1.0697 V |

These come from the CI run of commit 4662946, on the extracted core. The CI run of commit 28df1b1, before the start-up fix, gave 1.0471 V and 9.98 mV at tt, 1.0482 V and 9.69 mV at slow, and at fast a mean of 1.0579 V, a sigma of 10.35 mV and samples from 1.0309 to 1.0782 V: the fix moved the fast corner's mean by 11 mV onto the typical corner's, and its sigma by 0.25 mV, which is inside the 13% that a 30-sample sigma carries. The model puts the start-up block's share at fast at 0.46 mV, through the leakage of its short pull-down. The CI run of commit 1436e0b, before the test-bus switch and the sequencer joined the top level, gave the same figures at tt and slow, and at fast a mean of 1.0577 V, a sigma of 10.36 mV and samples from 1.0307 to 1.0781 V. The run before that (commit a392229) gave 9.93, 10.64 and 10.37 mV with the same seeds. In that revision the timer released RST_N at the slow corner 50 to 55 us into the bench, in the middle of the falling sweep and close to the falling trips, and VREF moved by up to 7.2 mV between the two trips. The rebuilt timer releases before the sweep begins, VREF's move is now at most 3.4 mV, and the slow corner's sigma fell to 9.69 mV. We have not split that change further. The first cut gave 12.4, 11.9 and 13.1 mV with the same seeds on its schematics, and its highest sample at the fast corner was 1.0854 V. The fast corner's highest sample now sits 11.8 mV under 1.09 V, 7.2 mV further from it than in the first cut.

Every sample is inside the window at every corner. The sigma is above 10 mV at the fast corner, which stands in signoff/pending with its figure. What remains at fast, by the model's sensitivity runs at that corner, is the bipolar array (6.5 mV, up with the thermal voltage at 85 C) and the OTA pair and load (6.6 mV together), which the loop's phase margin ties to their present area. The next step is a reference whose OTA offset reaches the threshold with less gain, such as a larger ratio with its own loop design, or an OTA with a front end that the loop's compensation can carry.
