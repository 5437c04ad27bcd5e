# Client reset bench: timestep too small in gvw_ref_core at the slow corner

## Failure

The client_reset bench stopped at the slow corner with "Timestep too small" (timestep 2.5e-20 s) in an npn13G2 unit of gvw_ref_core, every time at a rising edge of the 2 MHz clock source, after the release and before the brown-out. ngspice names unit x86 of the extracted core, the first of the 256 units on VQ8, or Q8_0 on the schematic. This is the stop the integrator reported at 89.5 us.

| Case | Stop |
|---|---|
| Extracted core, clock scaled to VDD | 103.1 us, after the release at 71.95 us |
| Same, selft=0 added to the 360 extracted units | 98.6 us |
| Same, the kit's default sparse solver instead of KLU | 89.6 us |
| Schematic, a full-swing clock into a buffer on the rising supply (VDD at 0.41 V) | 17.1 us |
| Same, 100 Newton iterations a step instead of 10 | 17.1 us |
| Same, clock held low | no stop to 17.3 us |

## Cause

The failing step is the first one after the clock source's breakpoint. Nothing in the monitor has moved yet: in the run without KLU, VDD, VA, VQ8 and VG are steady to 0.1 uV over the 250 ns since the previous clock edge, and the supply current is a flat 1.76 uA. ngspice shortens the step after a breakpoint, and there Newton fails VBIC's current test in the Q8 units over and over until the step reaches its minimum. Each Q8 unit carries roughly 0.3 nA at -40 C (about 80 nA through R1, shared by 256 units), so the test is held to the absolute tolerance of 1 pA, and the unit's internal base and collector resistor currents must agree to that between iterations.

The clock reaches the monitor only through VDD, since CLK of the monitor is tied low and VSS is the deck's ground. Its buffer and the flops load VDD through the 10 Ohm source, which moves VDD by about 2 mV at every edge (6 uV with the full-swing clock at VDD = 0.41 V). On the schematic case, the same power-up ran through the failing edge when the source resistance was cut to 1 mOhm, or when the clock buffer and the flops had their own ideal supply with the same ramp, so the path is the supply's source resistance. An RC filter on the reference's own supply (10 kOhm and 5 pF feeding gvw_ref_core, gvw_ota and gvw_startup) did not help, and the stop stayed at 17.1 us, because the rest of the monitor still shares the soft VDD node with the clock buffer. Self-heating and the solver are not the cause, since selft=0 and the sparse solver each moved the stop by tens of clock periods and did not remove it.

## Fix

A 20 pF MIM capacitor (115 x 115 um, over the logic) now sits across VDD and VSS in the top level of both configurations. At the short steps after a breakpoint it holds VDD far more firmly than the 10 Ohm source does (C/dt of 2 S at 10 ps, against 0.1 S), so the supply no longer moves with the clock buffer's current during the Newton iterations, and the Q8 units pass their test. It is ordinary supply decoupling, and with a 10 Ohm source its time constant is 0.2 ns, far below every supply edge of the benches.

| Case, with the capacitor | Result |
|---|---|
| Schematic, full-swing clock | no stop to 17.6 us |
| Extracted core, clock scaled to VDD, to 110 us | no stop, 76 clock edges after the release |

The threshold and cycle benches at the typical corner gave the same figures as before: falling and rising thresholds 1.0456 and 1.0742 V and hysteresis 28.65 mV at 27 C, and five events done right in the cycle bench.

## Runs

All runs are on the uncommitted working tree of 2026-12-26 over commit d2cdc7f. The stops without the capacitor come from `signoff sim signoff/galvoltwatch.toml client_reset --corner slow` in build/helper_client/reset_slow2 (extracted) and reset_slow_sch (`--schematic`, full-swing clock), with gvw_rst before its fix for fast supply edges. The other cases are copies of those decks with one change each, run with ngspice outside signoff: build/helper_client/t103_selft0 and try_noclock, and build/helper_client2/x_noklu (sparse solver), fs_f (iterations), fs_b (1 mOhm), fs_c (separate clock supply), fs_d (reference filter), fs_h and x_decap (the capacitor). The typical-corner checks are build/helper_client2/fix_threshold_tt and fix_cycle_tt.
