# galvoltwatch

galvoltwatch is a brown-out and power-on reset monitor for the 1.2 V core domain of a low-power radio on IHP SG13G2, designed at transistor level. It holds RST_N low while the supply it runs from is below a falling threshold of 1.045 V (trim code 4), and releases it about 16 us after the supply has risen above a rising threshold 23 mV higher on a slowly moving supply and 26 to 30 mV higher on 2 mV/us ramps. A Banba reference on 32 and 256 npn13G2 units and its five-transistor error OTA make VREF = 0.50 V, an rhigh divider with eight trim taps feeds a two-stage comparator, and a reset latch with a starved MIM ramp, compared against an rppd trip level, sets the release delay. It draws 2.7 uA at 1.2 V and 27 C.

In this revision the reference core, the error OTA and the comparator are drawn in KLayout, pass DRC and LVS, and are simulated from their extracted layouts in every row of the whole circuit, and every leaf schematic is drawn with wires (doc/schematics.md). The self-test is built: the sequencer gvw_seq in SystemVerilog runs in ngspice through d_cosim from its Verilator build, steps the comparator across two test taps with the system held in reset, and puts VREF on ATB through the T-switch gvw_atb. A Python model of the threshold (doc/model.md) takes its parameters and its spread from block simulations at each corner. The datasheet is doc/datasheet.md. The threshold holds the window in every mismatch sample at every corner, and the fast corner's threshold now sits within 0.3 mV of the typical corner's at every temperature. Its spread at the fast corner, 10.24 mV in the CI run of commit 381481c, is still over the 10 mV that our own rows allow, and the supply current at the fast corner's own 1.32 V and 85 C is 4.23 uA against 4 uA (signoff/pending).

This revision adds galvoltwatch_ret, the same monitor for a 0.9 V always-on retention domain (0.855 to 0.99 V), with its own reference core, start-up block, divider and test-bus switch, its reference core drawn and signed off like galvoltwatch's, and its own configuration, which runs the same whole-circuit decks on its top level. Both top levels now carry 20 pF of supply decoupling, which an integrator's reset-synchroniser testbench needed at the slow corner, and gvw_rst now holds RST_N under 8% of VDD on supply edges from 0 V down to 20 ns at every corner of both configurations (doc/client_testbench.md). gvw_rst also carries a supply-collapse hold, so that a power-up or the return from a dip to 0.3 V that follows a 1 us power-down is held in reset like a power-up from cold (failure note on gvw_rst's fast power-down).

## Block diagram

```
  VDD ──► gvw_divider (TRIM0 to TRIM2) ──TAP──────────┐
              ▲ HYS from gvw_rst  ▲ TEST_EN, TEST_SEL ▼
                                ┌──VREF───────────► gvw_cmp ──CMP_OK──┐
                                │                                     ▼
  gvw_ota ◄──VA, VB── gvw_ref_core ──IB_TMR──► gvw_timer ◄──RUN──── gvw_rst ──► RST_N
     │  VG ──────────►  ▲   │ IB_SU              └──DONE, EMPTY──►  ▲  ▲ TEST_HOLD
     │  MIR             │   ▼                                       │  │
     └───────────► gvw_startup ──REF_OK─────────────────────────────┘  │
                (pulls VG down until the core conducts)                │
  ST, CLK ──► gvw_seq (REF_OK, CMP_OK) ──TEST_EN, TEST_SEL, TEST_HOLD──┘
                 │ ATB_EN          └──► PASS, FAIL
  VREF ──► gvw_atb ──► ATB
```
## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | monitored 1.2 V core supply, 1.14 to 1.32 V in operation |
| VSS | supply | ground |
| RST_N | output | low while VDD is below the threshold or the reference is not settled; drives one standard-cell input and its wire |
| TRIM0 to TRIM2 | input | threshold trim, 14 mV a code; code 4 (TRIM2 high) is the untrimmed middle |
| ST | input | self-test request, asynchronous; a rising edge starts a test, and the test bus stays on until ST falls |
| CLK | input | 1 MHz self-test clock; its source must keep running while RST_N is low and must not be reset by RST_N, or a self-test can hold the system in reset for good |
| PASS, FAIL | output | self-test result, held until the next test or until REF_OK falls |
| ATB | analog output | VREF through the test-bus switch while ATB_EN is high, for a load of up to 2 pF; hi-impedance otherwise |

## Self-test

The sequencer gvw_seq (rtl/gvw_seq.sv) runs the self-test on CLK with the system held in reset. It is reset while REF_OK is low and never by RST_N, so its own hold on the reset latch does not clear its result. ST and CMP_OK pass two-stage synchronisers, and a test starts on a rising ST seen after reset.

| CLK rise after ST rises | Event |
|---|---|
| 3 | TEST_HOLD rises and sets the reset latch, so RST_N is low for the whole test; PASS and FAIL clear |
| 4 to 11 | TEST_EN routes the low test tap TLO to the comparator; CMP_OK must read low |
| 12 to 19 | TEST_SEL selects the high test tap THI; CMP_OK must read high |
| 20 | TEST_EN falls and ATB_EN rises, so 2 pF on ATB never meets VREF during a comparator step |
| 27 | PASS, or FAIL if either step read wrong |
| 3 after ST falls | ATB_EN falls; TEST_HOLD falls 2 rises later, and RST_N returns after a full release delay |

VREF on ATB needs time to settle with the test bus loaded, because VREF is R3 (about 2 MOhm) with its capacitor. With 2 pF, ATB is within 1 mV of VREF's value before the test 25 to 58 us after ATB_EN rises (self-test bench, CI run of commit 28df1b1), so ST should stay high for 100 us or more. Other cases:

| Case | Outputs |
|---|---|
| ST falls before the result | the test runs to its result; ATB_EN falls one rise after PASS or FAIL, and TEST_HOLD 2 rises later |
| CLK stops during a test | every output holds, so TEST_HOLD and RST_N stay asserted until CLK returns (the test then resumes) or REF_OK falls |
| REF_OK falls during a test | every output clears at once, without a clock; the reset latch is set by REF_OK itself |
| Brown-out during a test | RST_N is already low; once the test ends, the latch stays set until the supply is back above the rising threshold and releases a full delay later |
| ST raised again within 3 cycles of its fall | ignored; the earlier result stays |

## Results

Every figure of the whole circuit comes from ngspice with gvw_ref_core, gvw_ota and gvw_cmp simulated from their extracted layouts (Magic, wiring capacitance) and gvw_startup, gvw_divider, gvw_timer, gvw_rst and gvw_atb from their schematics (xschem netlists with junction areas and the kit's cparasitic wire loads). Each figure is the worst at its corner over the temperatures, levels or codes that its row asks for, or the range where both ends matter. The source column says where a figure comes from: extracted for that whole circuit, model for the threshold model (doc/model.md) on its block simulations at the same corner, RTL for the sequencer's logic benches, flow for the OpenROAD flow and layout for the drawn layouts; the last column names the bench.

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Falling threshold, code 4 | 1.00 to 1.09 V | 1.0456 to 1.0463 V | 1.0471 to 1.0505 V | 1.0457 to 1.0461 V | extracted | threshold, -40/27/85 C |
| Rising threshold, code 4 | at most 1.13 V | 1.0748 V | 1.0799 V | 1.0742 V | extracted | threshold, -40/27/85 C |
| Hysteresis, code 4, 2 mV/us ramps | 20 to 40 mV | 28.6 to 28.9 mV | 29.3 to 30.4 mV | 26.5 to 28.1 mV | extracted | threshold, -40/27/85 C |
| Hysteresis, codes 0, 4 and 7, 2 mV/us ramps (own row) | 20 to 40 mV | 24.9 to 31.6 mV | 26.5 to 33.2 mV | 23.0 to 29.5 mV | extracted | trim_hyst |
| Assert time, 1 us fall from the corner's supply (1.2, 1.14 and 1.32 V) to 0.95 V | at most 2 us | 1.20 us | 1.22 us | 1.20 us | extracted | brownout |
| Release delay, 10 mV/us crossing | 10 to 40 us | 16.38 us | 20.32 us | 13.30 us | extracted | release |
| Release delay, 1 us step from 0 V (own row) | 11 to 39 us | 27.77 us | 37.90 us | 22.44 us | extracted | release_step |
| Release delay, 3 ms ramp (own row) | 11 to 39 us | 16.46 us | 20.47 us | 13.26 us | extracted | release_ramp |
| Release delay, supply just above the rising threshold (own row) | 11 to 39 us | 16.47 us | 20.47 us | 13.26 us | extracted | release_hold |
| RST_N during the 0 to 1.32 V ramp | at most 10% of VDD | 0.036% | 0.029% | 0.048% | extracted | powerup |
| RST_N on the ramp after a 1 us power-down to 0 V (own row) | at most 10% of VDD | 0.035% | 0.029% | 0.048% | extracted | powercycle |
| RST_N from 0.5 V on the return of a 2 us dip to 0.3 V (own row) | under 50% of VDD | 0.13% | 1.22% | 0.19% | extracted | powercycle |
| Supply current, 1.2 V, 27 C | at most 4 uA | 2.59 uA | 2.05 uA | 3.50 uA | extracted | supply |
| Supply current at the corner's own supply and temperature (own row) | at most 4 uA | 2.59 uA | 1.76 uA | **4.23 uA** | extracted | supply |
| Whole cycle, events right | 5 of 5 | 5 | 5 | 5 | extracted | cycle |
| Reference loop phase margin | at least 45 deg | 61.7 deg | 50.9 deg | 69.4 deg | extracted | refloop |
| Reference settling after a 1 us step | at most 20 us | 13.9 us | 19.1 us | 14.9 us | extracted | startup |
| Falling threshold, 30 mismatch samples | 1.00 to 1.09 V | 1.0317 to 1.0696 V | 1.0322 to 1.0689 V | 1.0314 to 1.0719 V | extracted | threshold |
| Its sigma (own row) | at most 10 mV | 9.51 mV | 8.98 mV | **10.24 mV** | extracted | threshold |
| RST_N during the ramp, 30 mismatch samples | at most 10% of VDD | 0.037% | 0.030% | 0.049% | extracted | powerup |
| Reference change, 1.2 to 0.95 V supply, -40 C | at most 3 mV | | 0.59 mV | | extracted | headroom |
| Comparator trip change, 1.2 to 0.95 V supply, -40 C | at most 2 mV | | 0.015 mV | | extracted | headroom |
| Lowest supply with VREF within 3 mV (own row) | at most 0.92 V | | 0.894 V | | extracted | vddmin |
| RST_N in 100 us dwells at 0.60 to 0.95 V (own row) | at most 10% of VDD | 0.026% | 0.025% | 0.016% | extracted | dwell |
| Reset latch, 5 ns comparator pulses (own row) | 4 of 4 | 4 | 4 | 4 | extracted | latch |
| Top of the reference's low-supply state (own row) | at most 1.00 V | none | 0.904 V | none | extracted | lowlatch |
| Time in that state, supply inside 1.14 to 1.32 V (own row) | 0 us | 0 | 0 | 0 | extracted | latch_paths |
| Self-test, CLK cycles from ST to PASS | at most 64 | 26.5 | 26.5 | 26.5 | extracted, RTL | selftest |
| ATB against VREF before the test, 2 pF on ATB (own row) | at most 1 mV | 0.002 mV | 0.118 mV | 0.008 mV | extracted | selftest |
| RST_N during a passing self-test (own row) | at most 0.1 V | 0.03 mV | 0.02 mV | 0.15 mV | extracted | selftest |
| Fall to 0.95 V during a self-test: held, then a full delay (own row) | 1 | 1 (17.1 us) | 1 (21.4 us) | 1 (13.6 us) | extracted | selftest |
| FAIL with the comparator's output held high (own row) | 1 | 1 | 1 | 1 | extracted | selftest |
| Model against the whole circuit | at most 10 mV | 3.36 mV | 3.72 mV | 3.07 mV | model | model |
| Model's falling threshold (own row) | 1.00 to 1.09 V | 1.0489 V | 1.0505 V | 1.0489 V | model | model |
| Threshold noise, an estimate from .noise (stretch) | at most 1 mV | 0.89 mV | 0.91 mV | 0.76 mV | model | model |
| Model yield in the window (stretch) | at least 99.9% | 99.999% | 99.999% | 99.999% | model | model |
| Sequencer bench, failed checks | 0, of at least 20 | 0 of 4007 | | | RTL | logic |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL | logic_reset |
| Sequencer route violations, worst setup and hold slack, derate | 0, over 0 ns, 5% | 0, 798.96 ns, 0.127 ns, 5% | | | flow | flow |
| LU.b and wide-metal spacing counts, three layouts (own rows) | 0 | 0 | | | layout | rules |

Figures in bold are missed and stand in signoff/pending. The figures come from the CI run of commit 381481c (`.ci/run` on a clean clone, `signoff run signoff/galvoltwatch.toml`), at the corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C, the worst-case rhigh, MIM and HBT models) and fast (ff, 1.32 V, 85 C, the best-case ones). The project's own rows are in signoff/galvoltwatch.toml, and the open points of the design are in signoff/pending and doc/design_review.rst. Of the four planted faults, three are caught in that run: R1 drawn short (model_threshold, 1.112 to 1.145 V), the early ATB_EN (logic_bench) and the timer capacitor (release_delay). The R3 fault's patch no longer applies to the reference core's layout script, whose strip code was moved into a shared class, so that fault did not run (signoff/pending). When it last ran, in the CI run of commit 4662946, it moved the model to 0.947 and 0.946 V at slow and fast, but at tt the model bench stopped on NaN in the extracted units' thermal nodes (review case R33). With gvw_rst's output capacitors, the CI run of commit 7edc3a8 gave RST_N during the ramp, the dwells and the self-test 75 to 84% lower than that of commit 4662946, and the threshold's sigma 9.51, 8.98 and 10.24 mV (from 9.99, 9.68 and 10.60 mV).

Each drawn block also has a configuration of its own, which passes DRC (the kit's KLayout deck), LVS (Magic and netgen) and one row on the extracted block alone, in the same CI run:

| Block | Row | Limit | tt | slow | fast | Area |
|---|---|---|---|---|---|---|
| gvw_ref_core | VREF with an ideal error amplifier | 0.49 to 0.515 V | 0.5020 V | 0.5024 V | 0.5039 V | 55,262 um2 |
| gvw_ota | open-loop DC gain | at least 40 dB | 43.7 dB | 45.0 dB | 43.3 dB | 3,331 um2 |
| gvw_cmp | input-referred trip offset | -2 to 2 mV | 0.015 mV | -0.157 mV | 0.268 mV | 911 um2 |

The mismatch split of doc/offset_budget.md and the block benches of doc/block_benches.md run on the schematics.

![The whole cycle at the typical corner](doc/cycle_tt.png)

The plot shows the cycle bench at the typical corner (doc/plot_cycle.py, run by `make plots` on the cycle bench's waveforms from a whole sign-off run): the 0 to 1.32 V ramp in 50 us, release, the fall to 0.95 V at 120 us, recovery and the power-down from 185 us. CMP_OK reads high for a while at the start of the ramp, when the starved reference is still below the tap, and REF_OK holds the reset through it.

## galvoltwatch_ret, the 0.9 V retention variant

galvoltwatch_ret is the same monitor for a 0.9 V always-on retention domain, 0.855 to 0.99 V in operation, with the same pins, sequencer, self-test and model. It holds RST_N low below a falling threshold of 0.79 V (trim code 4, about 10.5 mV a code) and releases it about 18 us after the supply has risen above a rising threshold 6.3 mV higher on a slowly moving supply and 16 to 24 mV higher on 2 mV/us ramps after a dip. Its top level is spice/galvoltwatch_ret.spice, and its configuration signoff/galvoltwatch_ret.toml runs galvoltwatch's whole-circuit decks on it through copies that benches/retarget.py makes with its top level (`make netlist`).

| Block | In galvoltwatch_ret | Why |
|---|---|---|
| gvw_ref_core_ret | the same 32:256 array of Nx = 2 units at half the current; M1 to M3 as single 54/10 um devices; R2A and R2B of 36 units with the OTA's taps VAS and VBS 27 units up (a = 0.75), bypassed by 2 pF each; M3 into a 21-unit R3 string whose top sits at VA's level, VREF 0.40 V at its tap; CVG 2.4 pF | headroom at 0.72 V, slow, -40 C, and the loop's phase margin |
| gvw_startup_ret | RX twice R2 (36 units of 324.5 um), QX and QY of Nx = 2, the VG copies scaled to M1's width | REF_OK must rise at half the core current |
| gvw_divider_ret | code 4 at 0.79 V, 10.5 mV a code, R_HYS for 6.4 mV, test taps for the lower supply, 2/0.5 um mux devices | threshold and the tap's lag at 0.8 V |
| gvw_atb_ret | 0.5/0.5 um pass devices | galvoltwatch's switch is 26 MOhm on at slow, 0.72 V |
| gvw_ota, gvw_cmp, gvw_timer, gvw_rst | reused | their block benches hold from 0.72 to 0.99 V at the three corners (doc/block_reuse.md) |
| gvw_seq | the same RTL, with bridges and buffers on the 0.9 V supply | |

### Results of galvoltwatch_ret

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Falling threshold, code 4 | 0.755 to 0.825 V | 0.7910 to 0.7930 V | 0.7899 to 0.7937 V | 0.7929 to 0.7993 V | extracted core | threshold, -40/27/85 C |
| Rising threshold, code 4 | at most 0.85 V | 0.8104 to 0.8118 V | 0.8132 to 0.8147 V | 0.8103 to 0.8152 V | extracted core | threshold, -40/27/85 C |
| Hysteresis, code 4, 2 mV/us ramps after a dip to 0.72 V | 15 to 25 mV | 18.6 to 19.4 mV | 21.0 to 24.0 mV | 15.9 to 17.4 mV | extracted core | threshold, -40/27/85 C |
| Hysteresis, codes 0, 4 and 7, 2 mV/us ramps from the corner's supply (own row) | 15 to 25 mV | 16.1 to 20.5 mV | 19.3 to 20.7 mV | 15.7 to 21.9 mV | extracted core | trim_hyst |
| Assert time, 1 us fall from the corner's supply (0.9, 0.855 and 0.99 V) to 0.72 V | at most 2 us | 1.42 us | 1.53 us | 1.36 us | extracted core | brownout |
| Release delay, 10 mV/us crossing | 10 to 40 us | 18.46 us | 28.69 us | 13.29 us | extracted core | release |
| Release delay, 1 us step from 0 V (own row) | 11 to 39 us | 34.55 us | **52.99 us** | 23.23 us | extracted core | release_step |
| Release delay, 3 ms ramp (own row) | 11 to 39 us | 17.87 us | 23.53 us | 13.32 us | extracted core | release_ramp |
| Release delay, supply just above the rising threshold (own row) | 11 to 39 us | 17.85 us | 24.60 us | 13.33 us | extracted core | release_hold |
| RST_N during the 0 to 0.99 V ramp | at most 10% of VDD | 0.032% | 0.022% | 0.041% | extracted core | powerup |
| RST_N on the ramp after a 1 us power-down to 0 V (own row) | at most 10% of VDD | 0.032% | 0.022% | 0.041% | extracted core | powercycle |
| RST_N from 0.5 V on the return of a 2 us dip to 0.3 V (own row) | under 50% of VDD | 0.10% | 1.33% | 0.13% | extracted core | powercycle |
| Supply current, 0.9 V, 27 C | at most 2 uA | 1.22 uA | 0.97 uA | 1.66 uA | extracted core | supply |
| Whole cycle, events right | 5 of 5 | 5 | 5 | 5 | extracted core | cycle |
| Reference loop phase margin | at least 45 deg | 57.1 deg | 51.3 deg | 61.8 deg | extracted core | refloop |
| Reference settling after a 1 us step | at most 20 us | **34.3 us** | **46.1 us** | **28.2 us** | extracted core | startup |
| Falling threshold, 30 mismatch samples | 0.755 to 0.825 V | 0.7662 to 0.8155 V | 0.7619 to 0.8129 V | 0.7756 to 0.8199 V | extracted core | threshold |
| Its sigma (own row) | at most 7 mV | **11.35 mV** | **11.57 mV** | **10.81 mV** | extracted core | threshold |
| RST_N during the ramp, 30 mismatch samples | at most 10% of VDD | 0.030 to 0.033% | 0.021 to 0.023% | 0.040 to 0.042% | extracted core | powerup |
| Reference change, 0.9 to 0.72 V supply, -40 C | at most 3 mV |  | 1.25 mV |  | extracted core | headroom |
| Comparator trip change, 0.9 to 0.72 V supply, -40 C | at most 2 mV |  | 0.035 mV |  | extracted core | headroom |
| RST_N in 100 us dwells at 0.63 to 1.0 of the floor (own row) | at most 10% of VDD | 0.020% | 0.024% | 0.023% | extracted core | dwell |
| Short RST_N pulses after grazing dips (own row) | 0 | 0 |  |  | extracted core | graze |
| Reset after a 2 us dip to 0.770 and 0.776 V (own row) | 1 | 1 and **0** |  |  | extracted core | graze |
| Reset latch, 5 ns comparator pulses (own row) | 4 of 4 | 4 | 4 | 4 | extracted core | latch |
| Self-test, CLK cycles from ST to PASS | at most 64 | 26.5 | 26.5 | 26.5 | extracted core | selftest |
| Model against the whole circuit | at most 10 mV | 5.91 mV | 6.20 mV | 5.22 mV | model | model |
| Model's falling threshold (own row) | 0.755 to 0.825 V | 0.7990 V | 0.7984 V | 0.8045 V | model | model |
| Threshold noise, an estimate from .noise (stretch) | at most 1 mV | **1.12 mV** | **1.16 mV** | **1.07 mV** | model | model |
| Model yield in the window (stretch) | at least 99.9% | **99.648%** | **99.589%** | **98.474%** | model | model |

The figures come from the CI run of commit 381481c (`.ci/run` on a clean clone, `signoff run signoff/galvoltwatch_ret.toml`), at the variant's corners: tt (0.9 V, 27 C), slow (ss, 0.855 V, -40 C, the worst-case rhigh, MIM and HBT models) and fast (ff, 0.99 V, 85 C, the best-case ones). "extracted core" means gvw_ref_core_ret, gvw_ota and gvw_cmp simulated from their extracted layouts and the other blocks from their schematics. Figures in bold are missed. The missed rows stand in signoff/pending, except the two stretch rows, which gate nothing. The variant's reference settles more slowly than galvoltwatch's, so the threshold and trim benches hold the supply for its reference's start-up allowance (ref_settle, 70 us, a bench parameter in benches/ref_settle_ret.spice, not in the product netlist) before they measure, and its headroom deck runs 60 us later than galvoltwatch's. Its review cases V1 to V5 and the runs that cover them are in doc/design_review.rst.

The drawn core's own configuration, signoff/gvw_ref_core_ret.toml, passes DRC, LVS and its row on the extracted block alone in the same CI run (SIGNOFF PASS), with an area of 89,282 um2 (378.8 x 235.7 um).

The power-up deck runs to 60 us plus the benches' start-up allowance (80 us for galvoltwatch, 130 us for the variant), since the variant releases at 86.8 us at the slow corner. The release after a 1 us step takes 53 us at the slow corner against 39 us, because the release delay follows the reference's 46 us settling. A slowly moving supply sees 6.3 mV of hysteresis at code 4, R_HYS's share alone (gvw_divider_ret's schematic block bench, doc/block_reuse.md), under the 15 mV of the hysteresis row, which the threshold bench reads on 2 mV/us ramps after a dip; the datasheet lists it under its known limits.

## Running it

Two commands do all the set-up and run on a fresh machine with the tools below:

```
make cycle    # netlists the schematics, draws the three layouts and runs the whole-cycle bench at the typical corner, printing its five events
make test     # installs the Python packages and runs the tests of the Python code
```

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with xschem, ngspice (with vlnggen), Verilator, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts (FLOW_HOME, /opt/orfs/flow), KLayout, Magic, netgen and the IHP SG13G2 kit under PDK_ROOT (/opt/pdk). Only a last line of SIGNOFF PASS is signed off. This revision's verdict is SIGNOFF OPEN: what is not met or not built yet stands in signoff/pending.

| Command | What it does |
|---|---|
| `make gds` | draws the four blocks (galvoltwatch's three and gvw_ref_core_ret) from layout/ into build/gds/ |
| `make signoff` | runs the whole sign-off of both configurations, galvoltwatch and galvoltwatch_ret |
| `signoff run signoff/gvw_ref_core.toml` (likewise gvw_ota, gvw_cmp, gvw_ref_core_ret) | DRC, LVS, extraction and the block's own row |
| `make rules` | the project's count of LU.b and the wide-metal spacing on the four layouts |
| `make pictures` | the layout pictures in doc/ |
| `make blocks` | the block benches at the three corners (doc/block_benches.md) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, for both configurations (doc/crossings.md) |
| `make split` | the reference's threshold spread split by device group, at the typical corner |
| `make budget` | the Pelgrom offset budget |
| `make plots` | the datasheet's plots, from the run folders of `make signoff` and a run of the dip bench |
| `make client` | an integrator's reset synchroniser on RST_N through power-up, brown-out and supply edges, at the three corners of both configurations (doc/client_testbench.md) |
| `make schematics` | the PNG pictures of every leaf schematic in doc/schematics (needs rsvg-convert, from Debian's librsvg2-bin) |
| `make compare REV=...` | netgen's match of every leaf's netlist against the same schematics at an earlier revision |

CI (`.ci/run`) installs what it uses, runs the two commands above on its clean checkout, runs `signoff run` whole on each configuration in signoff/, fails on SIGNOFF FAIL or ERROR, and prints signoff/pending. The CI run of commit 381481c took 6239 s on this machine's 8 cores and exited 0: SIGNOFF OPEN for galvoltwatch and galvoltwatch_ret, with every failure listed in signoff/pending, and SIGNOFF PASS for gvw_cmp, gvw_ota, gvw_ref_core and gvw_ref_core_ret. Its spec groups took 2818 s (galvoltwatch, 370 core-minutes, the threshold and power-up benches 132 and 107 of them) and 2901 s (galvoltwatch_ret, 376 core-minutes), galvoltwatch's planted faults 203 s, and `make cycle` and `make test` gave 5 of 5 events and 279 passed tests. The CI run of commit 7edc3a8 took 7188 s and exited 1: SIGNOFF OPEN for galvoltwatch, SIGNOFF FAIL for galvoltwatch_ret (the power-up bench's missing slow-corner figures and release_step, both taken up later), and SIGNOFF PASS for gvw_cmp, gvw_ota, gvw_ref_core and gvw_ref_core_ret. galvoltwatch's configuration took 3335 s for its rows with 437 core-minutes in its benches, and galvoltwatch_ret's 3092 s with 393 core-minutes; other simulations shared the machine during its first hour, so these run high. In the CI run of commit 4662946, before the variant, the wall time on this machine's 8 cores was 3109 s. Both are over the 30 minutes CI should take, which stands in signoff/pending. The circuit's configuration took 2808 s of it (2567 s for its rows, with 335 core-minutes in its benches, and 242 s for its four planted faults), the set-up with `make cycle` and `make test` about 260 s, and the three drawn blocks' configurations about 40 s together, by the times their items print. The CI run of commit cc5bf79, which changed only documents, gave the same figures in 3090 s, with the verdicts SIGNOFF OPEN for the circuit and SIGNOFF PASS for the three drawn blocks.

| Bench | Runs | Core-minutes | Wall minutes |
|---|---|---|---|
| threshold | 99 | 123.2 | 16.4 |
| powerup | 93 | 95.8 | 12.3 |
| selftest | 3 | 16.8 | 6.4 |
| graze | 6 | 13.2 | 5.1 |
| trim_hyst | 9 | 13.0 | 2.6 |
| release_ramp | 3 | 11.1 | 4.0 |
| cycle | 3 | 10.9 | 4.1 |
| dwell | 3 | 10.3 | 3.9 |
| supply | 6 | 9.6 | 1.6 a run on average |
| release, brownout, release_step, release_hold, model | 3 each | 20.6 | 1.5 to 2.0 each |
| startup, latch_paths, lowlatch, headroom, startup_offset, latch, vddmin, refloop | 1 to 3 each | 8.7 | under 1 each |
| flow, logic, logic_reset, vbe_spread, rules | 1, 1, 1, 30 and 1 | 1.4 | 1.1 for the flow, 0.2 or less each for the rest |

A bench's core-minutes are the sum of its runs' times from the deck's start to its log's end (for the project's own commands, from the command's start to its last file), and its wall minutes from its first start to its last end, all with 8 runs sharing the cores (run folders of the CI run). The threshold and power-up benches, with their 180 mismatch runs, take about two thirds of the total.

The changes of this revision, each measured on its bench at one corner at a time against the deck before it, with three or four runs sharing the cores, and then in the CI run of commit 4662946 against that of commit a839e50 (352 core-minutes, 2906 s):

| Change | On its bench | In CI |
|---|---|---|
| threshold: power-up to {vtop} in 20 us, a 21 mV/us fall to 20 mV above the falling window, 2 mV/us through each window, a 200 ns step, and the run stopped at the rising trip | 50 to 96 s a run against 91 to 149 s, the same trips within 26 uV | 123.2 core-minutes against 127.6 |
| powerup: the run stopped once RST_N is released | 55 to 64 s against 69 to 76 s, the same figures | 95.8 against 93.7 |
| dwell: one staircase a corner through the six levels, 100 ns step | one run of 185 to 220 s against six of 170 s | 10.3 against 45.2 |
| selftest: 100 ns step | 339 s against 464 s at tt, the same figures | 16.8 against 18.5 |
| an operating point of the whole circuit at the start supply, in place of the threshold bench's start-up | never converged (nodesets on 26 to 4427 nodes, .ic, sparse solver, reltol 1e-4, .optran): not kept | |
| selft=0 on the extracted core's units | the same run time and trips on one threshold deck: not kept | |

With eight runs sharing the cores each run takes longer than it did with three or four, so the threshold and power-up benches, which hold the 180 mismatch runs, kept their cost. Most of a threshold run goes into a few events, the start-up (about 28 s at tt), the falling trip (15 s) and the rising trip (10 s), and the step size barely matters (100, 200 and 400 ns gave 95, 89 and 90 s on one deck). The circuit's configuration stays near 335 core-minutes, against the 120 that would let a second configuration fit in 30 minutes.

Earlier attempts, each on its own bench and corner before a CI run:

| Change | Result |
|---|---|
| reltol 1e-4 with the default trtol | all three threshold runs at the fast corner stopped on a too-small step in a VBIC unit of the core; not kept |
| power-up bench at a 50 ns step | the same figures in about 80% of the time, but one of 30 samples at the slow corner stopped on a too-small step at the release; not kept |
| trtol 7 | a quarter faster on one threshold deck with the same trips, but one of 30 power-up samples at the slow corner stopped on a too-small step at the release; not kept |
| power-up bench ending at 80 us in place of 110 us | kept: 81 core-minutes against 101 |
| KLU in place of the sparse solver | kept: 191 s against 226 s on one threshold deck run side by side with the same trips, though the threshold bench took 111 core-minutes in CI against 105 before |
| shorter release_step and release_hold runs | kept, a few core-minutes |

## Design notes

- doc/budgets.md holds the budgets the design is held to: threshold, brown-out response, headroom and supply current.
- doc/offset_budget.md carries every pair, mirror, HBT unit and resistor through to the threshold, splits the spread by simulation and sets it beside the mismatch samples.
- doc/crossings.md has the blocks at the crossings of the specification's ranges.
- doc/design_review.rst keeps the review cases, their fixes, the runs that cover them and their status.
- doc/model.md describes the threshold model and its bench.
- doc/datasheet.md is the datasheet.
- doc/schematics.md shows every leaf schematic and records the netgen match of the redrawn sheets against the label-only ones.
- doc/failures/ has a short note on each design failure met so far, with its cause and fix.

The design departs from the architecture where a bench showed the plan wrong:

- REF_OK rises only when the core copy exceeds a VBE/R current and the OTA's open-loop sense pair is balanced, so gvw_ota has a MIR port and gvw_startup reads it (review cases R12 and R13). It rises at 97 to 124% of the settled current at the three corners, not near 50%.
- The reset latch clears only when the timer capacitor is empty, sensed on a new EMPTY port of gvw_timer, so a nanosecond comparator pulse late in the delay still restarts the full delay (R14).
- gvw_rst carries a supply-collapse hold. A 1 pF store, charged to VDD through two long PMOS, feeds a PMOS whose gate is on VDD. Once the supply falls 0.3 to 0.5 V under the store, that PMOS raises the node collapse to the store's level, and two NMOS on it set the reset latch and pull RST_N low. Without it a 1 us power-down left the latch released as charge on its nodes, and at the slow corner the next power-up, or the return from a dip to 0.3 V, brought RST_N up with VDD (R34).
- The OTA pair is a long channel (3.5/40 um, four 3.5/10 um NMOS in series, since the kit's models hold up to 10 um a device) rather than a medium-channel device. Its threshold near 0.2 V keeps its source low enough for the headroom rows at 0.95 V. A larger pair costs the loop its phase margin (R18).
- The bipolar array is 32 and 256 units in a 16 x 18 grid, not 16 and 128, which cuts its share of the threshold's spread from 7.8 to 5.0 mV. The units then run at 3.5 nA, so G = R2/R1 is 9.33 and the VA capacitor is 1.0 pF (R18).
- R_HYS is 58 kOhm. The comparator has no hysteresis of its own, so a slowly moving supply sees R_HYS's share alone, 22.7 to 22.9 mV at code 4 (gvw_divider's schematic block bench at tt, slow and fast, `make blocks` on commit 1436e0b, doc/block_benches.md), and the comparator's delay, with a little of VREF's move, adds the rest of the 26.5 to 30.4 mV that the threshold bench reads on its 2 mV/us ramps (R21).
- The release timer compares its MIM ramp with the voltage on an rppd string fed from a copy of the same current, so the count is 8 R C and follows neither rhigh nor VDD. A Schmitt trigger squares the comparator's output into DONE. In the first cut the ramp ran straight into a Schmitt trigger, whose trip followed VDD, and the count moved by a factor of 3.2 between the fast and slow corners (R20).
- Self-heating is off in every npn13G2 of the schematics (about 22 uK at 3.5 nA), because its thermal nodes stopped cold runs. The extracted core's units carry no selft, so they simulate with the kit's default self-heating. One threshold run with selft=0 added to them gave the same trips within 10 uV (review case R33).
- The start-up block's pull-down on VG is two 2/0.13 um NMOS. The first cut's 1/1 um pair, off, leaked 3.5 nA at the fast corner and 85 C, because a long channel has the lower threshold in this kit, and the OTA offset needed to supply it lifted the fast corner's threshold 10 mV above the typical corner's (R29).
- The timer's trip string takes 2 I0 through 24 rppd pieces of 300 um, which gives the same trip level as 4 I0 through pieces of 150 um on half the current (R30).
- gvw_atb holds the middle node of its T-switch at VDD while off, not at VSS. Grounded, the VREF-side NMOS leaked 3.2 nA out of VREF at the fast corner, 85 C, which is 10 mV at the threshold (R26).
- In ngspice the sequencer's outputs leave d_cosim through bridges at 1.2 V and pass an sg13g2_buf_1 each on VDD, standing for its output cells, so the levels at the switches and the reset latch follow the supply.

## Layout

Each drawn block is a KLayout script under layout/ that places the kit's PCells and wires them (layout/common.py has the few helpers they share). The GDS is never committed.

| Block | Size | Matching |
|---|---|---|
| gvw_ref_core | 247.8 x 223.0 um | 16 x 18 npn13G2 grid with the 32 Q1 units in its centre, a ring of dummy units and two contacted substrate strips; M1 to M3 as a 3 x 3 Latin square with dummies; R2A and R2B interleaved unit by unit about R1, with dummy strips |
| gvw_ota | 118.2 x 28.2 um | input pair in one row A B B A A B B A with dummies, PMOS loads A B B A in one NWell |
| gvw_cmp | 44.5 x 20.5 um | input pair fingers A B B A with dummy gates, PMOS mirror on a shared source |
| gvw_ref_core_ret | 378.8 x 235.7 um | the same 16 x 18 grid of Nx = 2 units with Q1 in its centre, dummies and tie strips; M2, M1 and M3 one row each with M1 in the middle and a dummy finger at each end; R2A and R2B interleaved unit by unit about R1, R3's string split over both sides, dummy strips at both ends; CTA, CTB, CVA and CREF over the array |

![gvw_ref_core](doc/layout_gvw_ref_core.png)

![gvw_ota](doc/layout_gvw_ota.png)

![gvw_cmp](doc/layout_gvw_cmp.png)

![gvw_ref_core_ret](doc/layout_gvw_ref_core_ret.png)

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf blocks, drawn with wires; gvw_hbt_array, gvw_divider, gvw_timer, gvw_rst and gvw_atb are typed out by the scripts beside them, and compare_netlists.sh matches the netlists against an earlier revision |
| layout/ | the four drawn blocks' KLayout scripts (gvw_ref_core_ret's reuses gvw_ref_core's drawing functions) and the rule script |
| spice/galvoltwatch.spice, spice/galvoltwatch_ret.spice | hand-written top levels of both configurations, with the sequencer in d_cosim |
| rtl/ | gvw_seq, the self-test sequencer |
| verif/ | the sequencer's Verilator bench and Icarus reset test |
| flow/ | the sequencer through OpenROAD-flow-scripts |
| benches/ | ngspice decks, one a bench, and the model bench's deck templates; benches/ret/ holds the variant's block decks, and benches/retarget.py copies the whole-circuit decks for it |
| signoff/ | sign-off configurations (both circuits and the four drawn blocks), locked limits (copied by `make lock`) and the pending list |
| crossings/ | the configurations of `make crossings`, outside CI |
| model/ | the threshold model and its bench, the Pelgrom offset budget and the simulated split of the spread |
| tests/ | pytest tests of the Python code and their inputs; tests/faults/ holds the planted faults |
| doc/ | the datasheet, engineering notes, the plot scripts and the schematic pictures (doc/schematics.md) |
