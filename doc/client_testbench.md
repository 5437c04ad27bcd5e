# Client testbench

An integrator's testbench connects RST_N to a two-flop reset synchroniser of the kit's standard cells. Both flops are sg13g2_dfrbp_1 with RESET_B on RST_N, the first with D tied to VDD, and both run on a 2 MHz clock from t = 0. We keep two plain decks of that circuit around the whole monitor, with the load of the other whole-circuit benches on RST_N:

- client_reset: the supply rises at the slope of 1.2 V in 50 us to the corner's supply, the part is released, a brown-out falls to the bottom of the supply range (0.95 V) in 1 us at 150 us, stays there for 20 us and recovers in 1 us, and the part is released again.
- client_edge: the supply is switched on from 0 V to the corner's supply in one edge of 2 us, 1 us, 500, 200, 100, 50 and 20 ns, each run lasting 8 us.

The clock is scaled to VDD and passes a sg13g2_buf_1 on VDD, so that its level follows the supply. Both decks read every supply level from the corner's parameters, so they serve the 0.9 V variant as well.

`make client` runs both benches at the tt, slow and fast corners for each configuration in CLIENT_CONFIGS, into build/client/NAME. It is not part of CI, and no row reads the benches.

## Figures

| Figure | Bench | Required |
|---|---|---|
| sync_low_pct, the synchroniser's output as a share of VDD from VDD = 0.5 V until RST_N's release (%) | client_reset | under 10 |
| rstn_low_pct, RST_N over the same span (%) | client_reset | under 10 |
| sync_high_clocks, release to the output high (clocks) | client_reset | 2 at most |
| sync_low_us, start of the brown-out to the output at 10% of VDD (us) | client_reset | 2 at most |
| recovery_high_clocks, second release to the output high (clocks) | client_reset | 2 at most |
| rstn_edge_pct_N, RST_N as a share of VDD from VDD = 0.5 V on an edge of N ns (%) | client_edge | under 10 |
| sync_edge_pct_N, the synchroniser's output over the same span (%) | client_edge | none |
| shortest_edge_ns, the shortest edge after which every longer one holds RST_N under 10% | client_edge | 20 |

## Supply edges

Before the fix, RST_N reached 20.6% of VDD on a 200 ns edge and 35.5% on a 20 ns edge at the typical corner, and edges of 500 ns and longer held it under 0.7%. The release gate could not lift the gate of the output NMOS as fast as the supply rose, so the output PMOS pulled RST_N up. Two 216 fF capacitors in gvw_rst now lift that gate with the supply and hold RST_N down (failure note on gvw_rst's fast supply edge).

| rstn_edge_pct (%) | 2 us | 1 us | 500 ns | 200 ns | 100 ns | 50 ns | 20 ns |
|---|---|---|---|---|---|---|---|
| tt, before the fix | 0.14 | 0.23 | 0.68 | 20.6 | 27.7 | 30.5 | 35.5 |
| slow, with the fix | 0.24 | 0.42 | 0.61 | 1.62 | 2.65 | 3.56 | 4.62 |
| tt, with the supply-collapse hold | 0.12 | 0.25 | 0.74 | 1.84 | 3.14 | 4.72 | 6.19 |
| slow, with the supply-collapse hold | 0.24 | 0.42 | 0.61 | 1.63 | 2.67 | 3.62 | 4.68 |
| fast, with the supply-collapse hold | 0.14 | 0.28 | 0.59 | 2.12 | 4.23 | 5.96 | 7.73 |
| galvoltwatch_ret, tt, with the hold | 0.09 | 0.17 | 0.46 | 1.50 | 2.55 | 4.09 | 5.81 |
| galvoltwatch_ret, slow, with the hold | 0.13 | 0.36 | 0.52 | 1.24 | 2.24 | 3.27 | 4.32 |
| galvoltwatch_ret, fast, with the hold | 0.10 | 0.21 | 0.43 | 1.49 | 3.34 | 5.31 | 7.23 |

With the fix the shortest edge that holds RST_N under 10% of VDD is 20 ns at the slow corner, the shortest one simulated. The circuit as it stands, with gvw_rst's supply-collapse hold (failure note on gvw_rst's fast power-down), holds RST_N under 10% down to 20 ns at every corner of both configurations, the worst being 7.73% at galvoltwatch's fast corner (build/v3_edge, build/v5_edge and build/v5r_edge). The hold's store starts from 0 V on these edges, so it takes no part in them.

At the slow corner and -40 C the synchroniser's output reads 60 to 64% of VDD on every edge, with RST_N under 5%. The flops power up in either state, and at VDD = 0.5 V their own transistors are below threshold, so RESET_B low cannot clear them until the supply is higher. This is a property of the flops, which no level on RST_N changes. At the typical corner the output stayed under 0.06% on edges of 500 ns and longer.

## Power-up and brown-out

Without supply decoupling in the monitor, client_reset stopped at the slow corner with "Timestep too small" in an npn13G2 unit of gvw_ref_core's Q8 array at 103.1 us, after the release (at 71.95 us) and before the brown-out, with only the clock switching. This is the failure the integrator reported. The clock's buffer and flops load VDD through the bench's 10 Ohm source, and at the short steps that follow each clock breakpoint the Q8 units fail their current convergence test. A 20 pF MIM capacitor across VDD in the top level of both configurations removes the stop in every case tried so far (failure note on the client reset bench's timestep stop). Up to the stop, without the capacitor, the synchroniser's output stayed under 0.04% of VDD from VDD = 0.5 V until the release and rose 1.30 clocks after it.

At the slow corner the bench takes more than the 30 minutes that signoff allows a run by default, so both client benches now allow 120 minutes (`minutes = 120` in both configurations). The figures of the whole bench with the capacitor are not available yet at any corner.

## Runs

Every figure comes from `signoff sim signoff/galvoltwatch.toml` runs of the named bench, with gvw_ref_core, gvw_ota and gvw_cmp extracted, on the uncommitted working tree of 2026-12-26 over commit d2cdc7f, except the three runs with the supply-collapse hold:

| Run folder | Bench, corner | gvw_rst |
|---|---|---|
| build/helper_client/edge_tt | client_edge, tt, with a full-swing clock into the buffer | before the fix |
| build/helper_client/edge_fix_slow | client_edge, slow | with the fix |
| build/helper_client/reset_slow2 | client_reset, slow | before the fix |
| build/v3_edge | client_edge, slow, on this revision's circuit with the supply-collapse hold | with the fix and the hold |
| build/v5_edge | client_edge, tt and fast, the same | with the fix and the hold |
| build/v5r_edge | client_edge, tt, slow and fast, `signoff sim signoff/galvoltwatch_ret.toml`, the same | with the fix and the hold |

The runs with the supply capacitor use the same command on the same tree. Each was stopped before its end, so none gives figures yet:

| Run folder | Bench, corner | Result |
|---|---|---|
| build/helper_client2/fix_slow | client_reset, slow | no stop reported, ended by signoff's 30-minute limit |
| build/helper_client2/fix_reset_ttfast | client_reset, tt and fast | tt ran its 30 minutes and was ended by the limit, fast was stopped by hand after 1 minute |
| build/helper_client2/fix_slow_direct | client_reset, slow, the deck of fix_slow, run with ngspice outside signoff and no time limit | ended without figures |

## Status of this revision

No run of client_reset with the supply capacitor has reached its end yet. The bench's entries now allow it 120 minutes a run (`minutes = 120`). Six runs of `make client`'s reset case (tt, slow and fast of both configurations, build/client/, on commit 7edc3a8 with the capacitor and the 120-minute allowance of the working tree) were started at the lowest priority beside the CI run and were stopped after an hour, still in their transients with no stop reported. client_reset has not been run with the supply-collapse hold. The client_edge figures with it are in the table above.
