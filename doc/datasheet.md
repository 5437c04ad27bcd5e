# galvoltwatch datasheet

galvoltwatch is a brown-out and power-on reset monitor for the 1.2 V core domain of a low-power radio, on IHP SG13G2. It holds RST_N low from the first 0.5 V of a power-up until the supply has been above its rising threshold for a release delay, also when the power-up follows a fast power-down, and pulls it low within 2 us when the supply falls below its falling threshold. The threshold comes from a Banba bandgap reference on npn13G2 units, an rhigh divider with eight trim taps and a two-stage comparator. A reset latch ends every reset, however short its cause, with a full release delay. A self-test, run on a 1 MHz clock, steps the comparator across two test taps with the system held in reset and puts the reference on an analog test bus.

## Features

- Falling threshold 1.045 V at trim code 4, trimmable in eight codes of about 14 mV.
- 26.5 to 30.4 mV of hysteresis on 2 mV/us supply ramps, of which a slowly moving supply sees R_HYS's share alone, 22.7 to 22.9 mV (gvw_divider's schematic block bench, `make blocks` on commit 1436e0b); the comparator's delay, with a little of VREF's move, adds the rest on the ramps. A release delay of 13 to 21 us after the supply crosses the rising threshold (22 to 38 us after a 1 us step from 0 V, while the reference settles).
- RST_N held under 0.05% of VDD from VDD = 0.5 V on a 50 us ramp, from cold or after a 1 us power-down.
- 2.6 uA at 1.2 V and 27 C, and at most 4.2 uA over the operating range, with no clock needed outside the self-test.
- Self-test with PASS or FAIL 27 cycles after ST, and VREF on ATB for a tester.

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
  ST, CLK ──► gvw_seq (REF_OK, CMP_OK) ──TEST_EN, TEST_SEL, TEST_HOLD──┘
                 │ ATB_EN          └──► PASS, FAIL
  VREF ──► gvw_atb ──► ATB
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | monitored core supply, 1.14 to 1.32 V in operation |
| VSS | supply | ground |
| RST_N | output | reset, active low; drives one standard-cell input and 20 fF of wire |
| TRIM0, TRIM1, TRIM2 | input | threshold trim code, static; code 4 (TRIM2 high) is the untrimmed middle |
| ST | input | self-test request, asynchronous; a rising edge starts a test, and ATB stays connected until ST falls |
| CLK | input | 1 MHz self-test clock; its source must keep running while RST_N is low and must not be reset by RST_N |
| PASS, FAIL | output | self-test result, held until the next test or until the reference drops out |
| ATB | analog output | VREF through the test-bus switch while the test holds it, for up to 2 pF; isolated otherwise |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD in operation | 1.14 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency, during a self-test | | 1 | | MHz |
| ST high time, for ATB within 1 mV with 2 pF | 100 | | | us |
| Load on ATB | | | 2 | pF |

## Electrical characteristics

Each figure is over the three corners of the specification: tt (typical models, 1.2 V, 27 C), slow (ss, 1.14 V, -40 C, worst-case rhigh, MIM and HBT) and fast (ff, 1.32 V, 85 C, best-case ones), and over the conditions named. Min and max are the extremes over those corners, and typ is the tt figure. The source column says where a figure comes from: ext. for the whole circuit with gvw_ref_core, gvw_ota and gvw_cmp simulated from their extracted layouts (Magic, wiring capacitance) and the other blocks from their schematics; sch. for a block's schematic bench; model for the threshold model; flow for the OpenROAD flow; RTL for the logic benches. Every figure comes from the CI run of commit 381481c (`signoff run signoff/galvoltwatch.toml` in `.ci/run` on a clean clone), except the test-bus switch's rows marked design run, which come from `signoff sim` of its block bench at the three corners on the switch as committed in d3b6c6b.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Falling threshold | code 4, -40, 27 and 85 C at each corner | 1.0456 | 1.0456 | 1.0505 | V | ext. | threshold |
| Falling threshold, mismatch | code 4, 30 samples a corner | 1.0314 | | 1.0719 | V | ext. | threshold |
| Falling threshold sigma | 30 samples a corner | 8.98 | 9.51 | 10.24 | mV | ext. | threshold |
| Rising threshold | code 4, -40, 27 and 85 C | 1.0723 | 1.0742 | 1.0799 | V | ext. | threshold |
| Hysteresis | code 4, -40, 27 and 85 C, 2 mV/us ramps | 26.5 | 28.6 | 30.4 | mV | ext. | threshold |
| Hysteresis | codes 0, 4 and 7, 2 mV/us ramps from the corner's supply | 23.0 | | 33.2 | mV | ext. | trim_hyst |
| Falling threshold, code 0 | | 0.9897 | 0.9897 | 0.9912 | V | ext. | trim_hyst |
| Falling threshold, code 7 | | 1.0874 | 1.0874 | 1.0892 | V | ext. | trim_hyst |
| Assert time | 1 us fall from the corner's supply (1.2 V tt, 1.14 V slow, 1.32 V fast) to 0.95 V, to RST_N at 10% of VDD | 1.20 | 1.20 | 1.22 | us | ext. | brownout |
| VREF move during that fall | | 8.0 | 9.3 | 12.2 | mV | ext. | brownout |
| Release delay | supply crossing the rising threshold at 10 mV/us | 13.30 | 16.38 | 20.32 | us | ext. | release |
| Release delay | 1 us step from 0 V, from 1.075 V | 22.44 | 27.77 | 37.90 | us | ext. | release_step |
| Release delay | 0 to 1.32 V in 3 ms | 13.26 | 16.46 | 20.47 | us | ext. | release_ramp |
| Release delay | 1 mV/us, within 40 mV of the rising threshold | 13.26 | 16.47 | 20.47 | us | ext. | release_hold |
| Release delay after a 0 to 1.32 V ramp in 50 us | 30 samples a corner | 12.94 | 16.24 | 21.10 | us | ext. | powerup |
| RST_N during power-up | 0 to 1.32 V in 50 us, from VDD = 0.5 V, 30 samples a corner | | 0.036 | 0.049 | % of VDD | ext. | powerup |
| RST_N while VDD dwells 100 us at 0.60 to 0.95 V | | | 0.026 | 0.026 | % of VDD | ext. | dwell |
| RST_N on a power-up after a power-down | 1 us fall from release to 0 V, 5 us there, then the 50 us ramp, from VDD = 0.5 V | | 0.035 | 0.048 | % of VDD | ext. | powercycle |
| RST_N after a dip to 0.3 V | 1 us fall from release, 2 us at 0.3 V, 1 us return, from VDD = 0.5 V on the return | | 0.13 | 1.22 | % of VDD | ext. | powercycle |
| Supply current | after release, 1.2 V and 27 C at each corner's process | 2.05 | 2.59 | 3.50 | uA | ext. | supply |
| Supply current | after release, at each corner's own supply and temperature: 1.14 V and -40 C (slow), 1.2 V and 27 C (tt), 1.32 V and 85 C (fast) | 1.76 | 2.59 | 4.23 | uA | ext. | supply |
| VREF | settled | 0.5012 | 0.5015 | 0.5024 | V | ext. | startup |
| Reference settling | within 1% after a 1 us step from 0 V | 13.9 | 13.9 | 19.1 | us | ext. | startup |
| Reference loop phase margin | | 50.9 | 61.7 | 69.4 | deg | ext. | refloop |
| VREF change, 1.2 to 0.95 V | slow corner, -40 C | | | 0.59 | mV | ext. | headroom |
| Lowest supply with VREF within 3 mV | slow corner, -40 C | | | 0.894 | V | ext. | vddmin |
| Model threshold | code 4 | 1.0489 | 1.0489 | 1.0505 | V | model | model |
| Model against the whole circuit | same corner | 3.07 | 3.36 | 3.72 | mV | model | model |
| Threshold noise, an estimate from .noise | 1 Hz to the comparator's noise bandwidth | 0.76 | 0.89 | 0.91 | mV rms | model | model |
| Model yield in 1.00 to 1.09 V | 100,000 draws a corner | 99.999 | 99.999 | 99.999 | % | model | model |
| Self-test, ST to PASS | 1 MHz CLK | | 26.5 | 26.5 | cycles | ext. and RTL | selftest |
| ATB against VREF before the test | 2 pF on ATB, ST held 100 us | | 0.002 | 0.118 | mV | ext. | selftest |
| Release after the self-test | from TEST_HOLD's fall | 13.30 | 16.50 | 20.49 | us | ext. | selftest |
| Test-bus switch on-resistance | VREF at 0.5 V | 11.6 | 28.9 | 143.6 | kOhm | sch., design run | atb_switch |
| Test-bus switch leakage into VREF | off, pad at either rail | | 0.41 | 43 | pA | sch., design run | atb_switch |
| Test-bus switch leakage into VREF | on | | 0.46 | 48 | pA | sch., design run | atb_switch |
| Sequencer worst setup slack | 1 MHz, slow and fast Liberty, 5% derate | 798.96 | | | ns | flow | flow |
| Sequencer worst hold slack | the same | 0.127 | | | ns | flow | flow |
| Sequencer detailed-route violations | | | 0 | | | flow | flow |
| Sequencer bench | checks against the bench's reference model | | 4007 checks, 0 failed | | | RTL | logic |
| Sequencer outputs unknown after reset | Icarus, CLK running and stopped | | 0 | | | RTL | logic_reset |

## Typical curves

The plots are made by doc/plot_datasheet.py and doc/plot_cycle.py (`make plots`) from the run folders of the same CI run, and the dip plot from a run of the dips bench at the typical corner. The committed plots were made from the CI run of commit 4662946 and a dip run on the same commit.

![Thresholds against temperature](threshold_temperature.png)

Falling and rising thresholds at trim code 4 against temperature at each corner, with the 1.00 to 1.09 V window.

![Falling threshold over mismatch](threshold_mismatch.png)

The falling threshold of the 30 mismatch samples at each corner against the window.

![Power-up and brown-out](cycle_tt.png)

Power-up on a 0 to 1.32 V ramp in 50 us, release, a fall to 0.95 V in 1 us, recovery and power-down, typical corner.

![Release delay](release_delay.png)

Release delay at each corner for the four supply paths: a 10 mV/us crossing, a 1 us step from 0 V, a 3 ms ramp and a supply held just above the rising threshold.

![Reset against dip depth and width](dips.png)

Time with RST_N below half VDD after a dip from 1.2 V with 100 ns edges, against the dip's bottom, for three widths at the bottom (typical corner; `signoff sim signoff/galvoltwatch.toml dips --corner tt --at width=0.2u,2u,10u`, the dip run of `make plots`, on the circuit of commit 4662946).

![Self-test](selftest_tt.png)

The self-test at the typical corner: a passing test with 2 pF on ATB, a test with a fall to 0.95 V during it, and a test with the comparator's output held high, which gives FAIL.

## Self-test

The sequencer gvw_seq runs the test on CLK with the system held in reset, and is itself reset while the reference's REF_OK is low, never by RST_N. ST and the comparator's output pass two-stage synchronisers, and a test starts on a rising ST seen after reset. Counting CLK rises from ST's rise:

| CLK rise | Event |
|---|---|
| 3 | TEST_HOLD rises and sets the reset latch, so RST_N is low for the whole test; PASS and FAIL clear |
| 4 to 11 | the low test tap TLO (a trip near 1.55 V) is on the comparator, which must read low |
| 12 to 19 | the high test tap THI (a trip near 0.88 V) is on the comparator, which must read high |
| 20 | the trim tap returns and VREF is switched onto ATB, never during a comparator step |
| 27 | PASS, or FAIL if either step read wrong |
| 3 after ST falls | ATB is isolated; TEST_HOLD falls 2 rises later, and RST_N returns after a full release delay |

VREF is R3 (about 2 MOhm) with its capacitor, so 2 pF on ATB pulls it down when the switch closes, and it recovers with a time constant of several microseconds. ATB is within 1 mV of VREF's value before the test 25 to 58 us after the switch closes, so ST must stay high for 100 us or more.

| Case | Outputs |
|---|---|
| ST falls before the result | the test runs to its result; ATB is isolated one rise after PASS or FAIL, and TEST_HOLD falls 2 rises later |
| CLK stops during a test | every output holds, so RST_N stays low until CLK returns (the test then resumes) or the reference drops out |
| The reference drops out (REF_OK low) during a test | every output of the sequencer clears at once, without a clock, and the reset latch is set by REF_OK itself |
| Brown-out during a test | RST_N is already low; once the test ends, the reset latch stays set until the supply is back above the rising threshold, and RST_N returns a full release delay later |
| ST raised again within 3 cycles of its fall | ignored; the earlier result stays |
| A comparator that cannot trip | FAIL at cycle 27 |

## Area

gvw_ref_core, gvw_ota and gvw_cmp are drawn in KLayout from the kit's PCells and pass DRC and LVS in their own sign-off configurations. The sequencer is placed and routed by the OpenROAD flow (flow bench of the same CI run). The other blocks (gvw_startup, gvw_divider, gvw_timer, gvw_rst and gvw_atb) are not drawn in this revision, so the IP's total area is not given.

| Block | Size | Area | Source |
|---|---|---|---|
| gvw_ref_core | 247.8 x 223.0 um | 55,262 um2 | layout |
| gvw_ota | 118.2 x 28.2 um | 3,331 um2 | layout |
| gvw_cmp | 44.5 x 20.5 um | 911 um2 | layout |
| gvw_seq | core 54.2 x 56.7 um, die 90.7 x 94.5 um | 1,814 um2 of cells (93 cells) | flow |

![gvw_ref_core](layout_gvw_ref_core.png)

![gvw_ota](layout_gvw_ota.png)

![gvw_cmp](layout_gvw_cmp.png)

![gvw_seq](layout_gvw_seq.png)

The sequencer's core is set by the platform's power grid, whose top-metal straps need about 54 um each way; its 93 cells fill about 59% of it.

## Known limits

- Supply edges: switched on from 0 V, RST_N stays under 10% of VDD from VDD = 0.5 V on edges of 20 ns and longer at every corner: on a 20 ns edge 6.19% (tt), 4.68% (slow) and 7.73% (fast), and 5.81, 4.32 and 7.23% for galvoltwatch_ret (client_edge bench, extracted core and schematic blocks, `signoff sim` runs build/v3_edge, build/v5_edge and build/v5r_edge of this revision; doc/client_testbench.md). The synchroniser of the kit's flops behind RST_N reads 60 to 64% of VDD on every edge at the slow corner and -40 C, whatever RST_N does, because its flops cannot be cleared at 0.5 V.
- The falling threshold's spread is 8.98 to 10.24 mV (sigma of 30 mismatch samples a corner), over the 10 mV that our own budget allows at the fast corner, though every sample lies inside the 1.00 to 1.09 V window and the fast corner's mean is within 0.4 mV of the typical corner's. The model's Monte Carlo yield is 99.999% at every corner.
- The supply current after release reaches 4.23 uA at the fast corner's own 1.32 V and 85 C, over the 4 uA of the typical and locked figure at 1.2 V and 27 C. A supply budget must allow for it.
- During a 1 us fall from 1.2 to 0.95 V VREF moves by 8.0 to 12.2 mV, against the 5 mV of our brown-out budget. The assert time is met.
- A dip of 0.2 us at its bottom gave no reset at bottoms of 0.90 V and above and a full reset at 0.70 V (the bottoms between were not run; dip plot). The comparator's response time at these overdrives was not measured on its own. Dips of 2 and 10 us at bottoms of 1.03 V and below gave a full reset in that run.
- The threshold noise is an estimate from .noise in the model, not a measurement of crossings.
- At the slow corner, -40 C, the reference has a second stable state on a rising supply up to 0.904 V (lowlatch bench), in which VREF sits near VDD. It holds RST_N low, and no supply path inside 1.14 to 1.32 V enters it (latch_paths bench).
- The CLK source must keep running while RST_N is low and must not be reset by RST_N. A clock that stops during a self-test holds the system in reset until it returns or the supply is cycled.
- ATB follows VREF only while ST is held; with 2 pF, ST must stay high for 100 us or more.
- Only the reference core, the OTA and the comparator are drawn, and their extraction holds wiring capacitance, not resistance. The other blocks are simulated from their schematics with estimated wire loads.
- The sequencer's layout from the flow has no DRC or LVS run of its own (the flow's LVS target fails as installed).

## galvoltwatch_ret

galvoltwatch_ret is the same monitor for a 0.9 V always-on retention domain. Its pins, self-test and sequencer are galvoltwatch's, and the pin table above holds for it with the supply of the table below. Its reference core runs at half galvoltwatch's current on the same 32:256 array of Nx = 2 units, its OTA reads VA and VB through taps a quarter of the way down R2, and M3 drives an R3 string whose top sits at VA's level, so the reference stays in regulation down to 0.72 V at the slow corner and -40 C.

### Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD in operation | 0.855 | 0.90 | 0.99 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency, during a self-test | | 1 | | MHz |

### Electrical characteristics

The corners are tt (typical models, 0.9 V, 27 C), slow (ss, 0.855 V, -40 C, worst-case rhigh, MIM and HBT) and fast (ff, 0.99 V, 85 C, best-case ones). gvw_ref_core_ret, gvw_ota and gvw_cmp are simulated from their extracted layouts and the other blocks from their schematics. Every figure comes from the CI run of commit 381481c (`signoff run signoff/galvoltwatch_ret.toml`).

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Falling threshold | code 4, -40, 27 and 85 C at each corner | 0.7899 | 0.7929 | 0.7993 | V | ext. | threshold |
| Falling threshold, mismatch | code 4, 30 samples a corner | 0.7619 |  | 0.8199 | V | ext. | threshold |
| Falling threshold sigma | 30 samples a corner | 10.81 | 11.35 | 11.57 | mV | ext. | threshold |
| Rising threshold | code 4, -40, 27 and 85 C | 0.8103 | 0.8115 | 0.8152 | V | ext. | threshold |
| Hysteresis | code 4, -40, 27 and 85 C, 2 mV/us ramps after a dip to 0.72 V | 15.9 | 18.6 | 24.0 | mV | ext. | threshold |
| Hysteresis | codes 0, 4 and 7, 2 mV/us ramps from the corner's supply | 15.7 | 18.5 | 21.9 | mV | ext. | trim_hyst |
| Assert time | 1 us fall from the corner's supply (0.9 V tt, 0.855 V slow, 0.99 V fast) to 0.72 V, to RST_N at 10% of VDD | 1.36 | 1.42 | 1.53 | us | ext. | brownout |
| Release delay | supply crossing the rising threshold at 10 mV/us | 13.29 | 18.46 | 28.69 | us | ext. | release |
| Release delay | 1 us step from 0 V, from 0.81 V | 23.23 | 34.55 | 52.99 | us | ext. | release_step |
| Release delay | 0 to 0.99 V in 3 ms | 13.32 | 17.87 | 23.53 | us | ext. | release_ramp |
| Release delay | 1 mV/us, within 40 mV of the rising threshold | 13.33 | 17.85 | 24.60 | us | ext. | release_hold |
| RST_N during power-up | 0 to 0.99 V in 50 us, from VDD = 0.5 V, 30 samples a corner | | 0.032 | 0.042 | % of VDD | ext. | powerup |
| RST_N while VDD dwells 100 us at 0.45 to 0.72 V |  | 0.020 | 0.020 | 0.024 | % of VDD | ext. | dwell |
| RST_N on a power-up after a power-down | 1 us fall from release to 0 V, 5 us there, then the 0 to 0.99 V ramp in 50 us, from VDD = 0.5 V | | 0.032 | 0.041 | % of VDD | ext. | powercycle |
| RST_N after a dip to 0.3 V | 1 us fall from release, 2 us at 0.3 V, 1 us return, from VDD = 0.5 V on the return | | 0.10 | 1.33 | % of VDD | ext. | powercycle |
| Supply current | after release, 0.9 V and 27 C at each corner's process | 0.97 | 1.22 | 1.66 | uA | ext. | supply |
| Reference settling | within 1% after a 1 us step from 0 V | 28.2 | 34.3 | 46.1 | us | ext. | startup |
| Reference loop phase margin |  | 51.3 | 57.1 | 61.8 | deg | ext. | refloop |
| VREF change, 0.9 to 0.72 V | slow corner, -40 C | 1.25 |  | 1.25 | mV | ext. | headroom |
| Comparator trip change, 0.9 to 0.72 V | slow corner, -40 C | 0.035 |  | 0.035 | mV | ext. | headroom |
| Model threshold | code 4 | 0.7984 | 0.7990 | 0.8045 | V | model | model |
| Model against the whole circuit | same corner | 5.22 | 5.91 | 6.20 | mV | model | model |
| Threshold noise, an estimate from .noise |  | 1.07 | 1.12 | 1.16 | mV rms | model | model |
| Model yield in 0.755 to 0.825 V | 100,000 draws a corner | 98.474 | 99.648 | 99.648 | % | model | model |
| Self-test, ST to PASS | 1 MHz CLK | 26.5 | 26.5 | 26.5 | cycles | ext. | selftest |

The hysteresis depends on how fast the supply moves. The comparator has no hysteresis of its own, so a supply that moves slowly sees R_HYS's share alone, 6.3 mV at code 4 (6.26 to 6.31 mV at tt, slow and fast on gvw_divider_ret's schematic block bench, a DC sweep with VREF held at 0.40 V, `signoff sim` run build/ret_div_all on the divider as committed; R_HYS is set for 6.4 mV). On the threshold bench's 2 mV/us ramps, read after a dip to 0.72 V, the comparator's delay and VREF's lag behind the supply and its recovery from the dip add the rest of the 15.9 to 24.0 mV (failure note on the variant's hysteresis).

### Typical curves

![Thresholds against temperature, galvoltwatch_ret](threshold_temperature_ret.png)

The falling and rising thresholds at code 4 against temperature at the three corners (threshold bench).

![Falling threshold over mismatch, galvoltwatch_ret](threshold_mismatch_ret.png)

The falling threshold of the 30 mismatch samples at each corner, with the 0.755 to 0.825 V window.

### Area

| Block | Size | Area | Source |
|---|---|---|---|
| gvw_ref_core_ret | 378.8 x 235.7 um | 89,282 um2 | layout |

gvw_ota and gvw_cmp are galvoltwatch's drawn blocks. The top level of both configurations carries a 20 pF MIM across the supply (115 x 115 um), which no layout holds yet.

### Known limits

- The reference settles within 1% in 28 to 46 us after a 1 us supply step from 0 V, over the 20 us of the specification (the start-up failure note). The threshold is not valid, and RST_N is held, until it has.
- A supply that moves slowly sees 6.3 mV of hysteresis at code 4, R_HYS's share alone, under the 15 mV of the hysteresis row, which the threshold bench reads on 2 mV/us ramps after a dip to 0.72 V.
- A dip of 2 us at 0.776 V, 17 mV below the typical falling threshold, gives no reset; on the dip's fast edges VREF lags the supply and the threshold falls with it.
- VREF moves by 11.7 to 23.3 mV during a 1 us fall from the corner's supply to 0.72 V (brownout bench). The assert time is met.
- At the slow corner the release after a 1 us step from 0 V takes 53 us, against the 39 us of our own row, because the release follows the reference's 46 us settling.
- The falling threshold's spread (sigma of 30 mismatch samples) is over the 7 mV that our own budget sets for the variant.
- A fast dip whose bottom lies between about 0.40 and 0.50 V gives no reset at the slow corner: RST_N rose to 99% of VDD on the return of 2 us dips to 0.40, 0.45 and 0.50 V with 1 us edges, while dips to 0.35 V and to 0.55 V held it under 1.3% (extracted core and schematic blocks, `signoff sim` runs of a copy of the power-cycle deck with the bottom as a parameter, build/v3r_depth). The supply-collapse hold in gvw_rst acts only once the supply is 0.3 to 0.5 V under what it was, and below 0.55 V the comparator and REF_OK are too slow at that corner. galvoltwatch, from its higher supply, held RST_N under 0.12% on dips to 0.45 and 0.55 V (build/v3_depth).
