Design review
=============

The plan was reviewed before any design work by working concrete cases through it
at the worst corner. Each fault below has its failing case, its severity, the fix
that the design carries, the bench or run that covers it, and its status in this
revision. R1 to R11 come from the first review of the plan and R12 to R16 from a
second reading of it. R17 was found by a bench of the first cut, R18 to R24 by the
review of the first cut, R25 by the project's own layout rule script, R26 by
the test-bus switch's own bench, R27 to R33 by the review of the landings up
to commit e740cdc and by that revision's benches, and R34 by the powercycle bench.

Figures are from the CI run of commit 4662946 (``signoff run
signoff/galvoltwatch.toml`` in ``.ci/run`` on a clean clone), with gvw_ref_core,
gvw_ota and gvw_cmp simulated from their extracted layouts and the other blocks
from their schematics, at the corners named. Status is one of: met (the covering run passes), open (listed
in signoff/pending or below with its figure), or not built (the part comes later
and its rule is kept in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With the plan's first resistor values VREF is 0.522 V, not 0.55 V, so a tap
       set for 0.55 V trips at 0.986 to 1.005 V at code 4.
     - blocks vth_fall
     - Resistors made self-consistent (VREF 0.50 V) and the code-4 tap placed from
       the simulated VREF (k4 = 0.47844).
     - threshold bench, rows vth_fall and vth_fall_mc
     - met: 1.0456 to 1.0505 V over three corners and -40, 27, 85 C; 1.0202 to
       1.0697 V in 90 samples at the three corners
   * - R2
     - At slow, -40 C and 0.95 V the OTA pair and M1 to M3 run out of headroom and
       VREF collapses.
     - blocks headroom_ref
     - OTA pair biased with a low source voltage, M1 to M3 at gm/Id near 15 with
       540 um2 a device.
     - headroom bench (row headroom_ref); VDDmin sweep of the core (row vddmin),
       slow corner
     - met: VREF moves 0.59 mV from 1.2 to 0.95 V; VDDmin 0.894 V
   * - R3
     - The settled core current is 0.68 of typical at slow, -40 C, so a fixed
       REF_OK trip may never fire, or the start-up leg fights the OTA.
     - blocks release_delay, function_all
     - REF_OK needs both a core copy above a VBE/R current of the same rhigh and a
       balanced OTA sense pair. It rises at 97 to 127% of the settled current.
     - startup and cycle benches at every corner; supply dwells at 0.60 to 0.95 V
       (row dwell_reset) at every corner
     - met: REF_OK at 7.4 to 14.0 us after a 1 us step; RST_N at most 0.133% of
       VDD in every dwell
   * - R4
     - At these current densities zero TC needs G = 9.0, and the plan's 10.3 moves
       the threshold by -15 and +16 mV at the temperature ends.
     - degrades margin
     - G = 9.0 (R1 two units, R2A and R2B 18 units each), and 9.33 since the
       array doubled and its units run at half the current (R18).
     - threshold bench at -40, 27 and 85 C; model bench, which fits G from the
       core's resistors at each corner
     - met: 0.7 mV over temperature at the typical corner, 0.4 mV at fast (4.7 and
       10.9 mV before the start-up fix of R29); the model's G is 9.33 at tt
   * - R5
     - Release delay at slow, -40 C reaches 39 to 40 us against 40 us.
     - blocks release_delay
     - A count of 8 R C from a 0.97 pF MIM ramp and an rppd string (3.7 MOhm at
       2 I0 since R30), both fed from copies of the core's timer current, so that
       neither rhigh, the core current nor VDD sets it (R20).
     - release bench at every corner
     - met on the release bench: 13.29 (fast), 16.37 (tt), 20.30 us (slow);
       the cycle bench at slow releases 20.2 us after the rising trip
   * - R6
     - The plan's mismatch budget left out the OTA load and the route of M1 and M2
       errors into Q1.
     - degrades margin
     - Budget redone by contributor and sized by Pelgrom's law (Offset budget of
       the falling threshold).
     - vth_fall_mc, 30 samples, against the budget's sigma
     - open under R18: budget 8.20 mV for the drawn sizes, samples 9.68 to
       10.60 mV, the model 9.27 to 10.16 mV; every sample in the window
   * - R7
     - CI time: power-up and threshold runs of 2 to 3 min each would use most of
       the CI budget.
     - degrades the 30 min target
     - Threshold by a 2 mV/us ramp only near the trips; HBT self-heating off.
     - run times measured and recorded in the README
     - open under R24
   * - R8
     - Self-test forcing CMP_OK high hides a brown-out during the test.
     - blocks assert_time during self-test
     - TEST_HOLD sets the reset latch for the whole test; gvw_seq is reset by
       REF_OK, not RST_N.
     - self-test bench with a fall to 0.95 V during the test that lasts past its
       end, every corner (row selftest_brownout)
     - met: RST_N under 3 mV throughout, and released 13.6 to 21.4 us after the
       supply's return
   * - R9
     - During the 1 us fall VG's coupling and M3's drain capacitance sag VREF, so
       the overdrive at 0.95 V shrinks and RST_N is late at slow.
     - blocks assert_time at slow
     - 1 pF on VREF, VG decoupled to VDD, OTA tail at 1.25 I.
     - brownout bench at every corner, VREF's excursion printed
     - open: assert time 1.18 to 1.20 us (met), but VREF moves 8.0 (slow) to
       12.2 mV (fast) against the 5 mV of the brown-out budget (galvoltwatch budgets,
       Brown-out response)
   * - R10
     - Connecting the 2 pF test bus to VREF during a comparator step disturbs it,
       so a good part fails the test.
     - blocks selftest
     - ATB_EN only after both comparator steps, through a T-switch.
     - self-test bench with 2 pF on ATB, every corner (rows selftest and
       selftest_bus); logic bench, ATB_EN never high with TEST_EN
     - met: PASS at 26.5 cycles at every corner; the comparator's steps
       kick VREF by about 10 mV, and it recovers before ATB_EN rises
   * - R11
     - A dip grazing the threshold gives CMP_OK a pulse of a few ns, and a gated
       RST_N pulses with it and returns with no delay.
     - degrades, no locked row
     - Reset latch in gvw_rst: any cause sets it, and it clears only once the
       timer capacitor is empty.
     - graze bench, dips to 1.030 to 1.050 V at the typical corner (rows
       graze_clean and graze_trips)
     - met: no short pulse; the dips to 1.040 V and below reset, and those to
       1.044 V and above do not
   * - R12
     - With a 50% REF_OK trip, a supply held at 0.70 V leaves a starved core whose
       current is above the trip while VREF is below the rising tap, so RST_N is
       released at 0.70 V.
     - blocks the power-on function
     - REF_OK also needs the OTA's sense pair to be balanced, which a starved
       core cannot give (R3's fix).
     - dwell bench, 100 us at 0.60 to 0.95 V after power-up and after a fall
       from release, every corner
     - met: RST_N at most 0.133% of VDD
   * - R13
     - Until Q1 and Q8 conduct, the core is two resistors and the OTA sees only
       its offset, so with 1 mV of offset the core can rest at a low current with
       REF_OK high.
     - blocks the power-on function
     - The start-up leg lets go, and REF_OK rises, only above VBE/R, where Q1
       must conduct.
     - start-up bench with plus and minus 3 sigma of OTA offset, slow corner (row
       startup_offset)
     - met: REF_OK never high in the resistor-only state
   * - R14
     - A 5 ns CMP_OK pulse late in the release delay sets the latch, but a latch
       that clears on a low DONE releases RST_N about 4 us later.
     - blocks release_delay
     - The latch clears only when the capacitor is sensed near VSS (EMPTY), and a
       set latch empties it.
     - latch bench, 5 ns pulses during and after the delay, every corner (row
       latch_restart)
     - met: four of four events end in a full delay
   * - R15
     - The test bus, loaded with 2 pF, does not settle to VREF within the 8 cycles
       that ATB_EN is high, so a tester never reads the reference.
     - blocks the self-test's purpose
     - ATB_EN and TEST_HOLD stay high until ST falls, and the bench checks that
       ATB settles to the undisturbed VREF.
     - self-test bench, ST held 80 us after ATB_EN rises (row selftest_bus)
     - met: ATB within 0.002 to 0.118 mV of VREF before the test
   * - R16
     - If CLK comes from logic that RST_N resets, a self-test stops its own clock
       and holds the system in reset at a healthy supply.
     - blocks recovery
     - A requirement on the CLK pin: its source keeps running while RST_N is low
       and is not reset by RST_N (README, pins).
     - logic bench with CLK stopped during a test (outputs hold, TEST_HOLD
       high, REF_OK still clears them)
     - met in the logic bench (4007 checks, none failed); the requirement is
       stated with the pin
   * - R17
     - At slow, -40 C the reference has a second stable state below about 0.98 V
       on a rising supply (entered at 0.81 V on a falling one): VG near VSS,
       the self-biased OTA at high current with its PMOS load out of headroom,
       and VREF near VDD. A fresh operating point at 0.95 V lands in it.
     - degrades margin, safe side
     - Not removed: the state needs the OTA's self-bias loop, and a limit on its
       tail was not tried in this revision. VREF near VDD keeps CMP_OK low, so
       RST_N is held while the state lasts. A bench of our own moves the supply
       only inside 1.14 to 1.32 V, on 100 ns and 1 us edges, a ramp and a
       ringing settle, and the state is never entered.
     - lowlatch bench, supply 0.80 V and back, every corner (row
       low_supply_latch); latch_paths bench, every corner (row latch_paths);
       dwell bench
     - met on the supply range: none of the paths enters the state at any corner;
       the state ends at 0.904 V at slow (was 0.981 V), none at tt or fast
   * - R18
     - The threshold's sigma in 30 samples was 12.4 (tt), 11.9 (slow) and
       13.1 mV (fast) against a Pelgrom budget of 9.35 mV, and the fast corner's
       highest sample sat 4.6 mV under 1.09 V.
     - degrades margin
     - The spread split by device group in simulation (Offset budget of the
       falling threshold, Split by simulation). The bipolar array doubled to 32
       and 256 units with G = 9.33, and the VA capacitor grown to 26 um to hold
       the start-up. A larger OTA pair or load cost the loop its phase margin
       and was taken back.
     - vth_fall_mc and vth_fall_sigma at tt, slow and fast, 30 samples each,
       on the extracted core; the split at tt, 200 samples a group
     - open: every one of the 90 samples in 1.0202 to 1.0697 V; sigma 9.99 (tt),
       9.68 (slow) and 10.60 mV (fast) against 10 mV (signoff/pending), with the
       fast corner now centred (R29)
   * - R19
     - Two of 30 power-up samples at the fast corner stopped with "timestep too
       small" in Q1's VBIC instance, at the moment CMP_OK rose slowly and the
       reset latch cleared.
     - blocks rst_ramp_mc
     - None aimed at that sample: with the doubled array the draws changed and
       the stop did not recur. On the extracted core other runs crawled through
       the power-up, which gmin 1e-13 and a 10 TOhm node shunt cure (note on
       runs that crawl through the power-up).
     - rst_ramp_mc at tt, slow and fast, 30 samples each
     - met: all 90 power-up runs and all 90 threshold runs complete; the ramp
       bench stopped at the crossing with 1 us steps and runs at 200 ns
   * - R20
     - The release delay is measured only from a 10 mV/us crossing. After a 1 us
       step at slow REF_OK waits 13.6 us and the timer then runs in full, and at
       fast with the supply just above the rising threshold the Schmitt trip
       follows VDD down.
     - blocks release_delay as a user reads it
     - Rows of our own for a step, a 3 ms ramp and a supply rising at 1 mV/us
       through the threshold, each 11 to 39 us. A timer that counts from CMP_OK
       alone was tried and taken back, since VREF's start-up overshoot at slow
       pulls CMP_OK low again. The timer was then rebuilt: a comparator trips
       when its MIM ramp passes the voltage of an rppd string fed from a copy of
       the same current, so the count is 8 R C and spans about 1.5 between the
       fast and slow corners (note on the release delay after a step).
     - release_step, release_ramp and release_hold at every corner; the
       timer's block bench and the step at slow in 30 samples
     - met: 22.43 to 37.88 us after a step, 13.24 to 20.45 us on a 3 ms ramp
       and just above the threshold; before the start-up fix of R29, 35.98 to
       37.82 us after a step at slow in 30 samples, and the timer alone 19.58 to 21.23 us at slow and 13.07 to
       13.83 us at fast in 30 samples (``signoff sim`` runs, note on the
       release delay after a step)
   * - R21
     - Hysteresis reached 37.1 mV at slow and -40 C, within 3 mV of 40 mV, and
       grows with the trim code.
     - degrades margin
     - Split in the threshold bench into the divider's part (tap ratio at the
       two trips), the comparator's (its input at the trips) and VREF's move
       between the trips: 23.4, 7.1 and 3.3 mV at tt, 27 C on the first cut's
       R_HYS. R_HYS lowered from 70.1 to 58.1 kOhm (23 mV from the resistor
       alone).
     - threshold bench (row hysteresis, and the split printed as
       hyst_divider_mv, hyst_comparator_mv, hyst_vref_mv); trim_hyst at codes
       0, 4 and 7 (row trim_hysteresis)
     - met: 26.5 to 30.4 mV at code 4 over the corners and temperatures, of
       which the divider gives 16.5 to 21.9, the comparator 5.0 to 7.9 and
       VREF's move 2.6 to 3.4 mV; 23.0 to 33.2 mV over codes 0, 4 and 7
   * - R22
     - The VDDmin sweep's operating point converged only through the transient
       fallback.
     - figure from an unsettled node
     - The bench powers up, settles at 1.32 V and ramps down at 2 mV/us.
     - vddmin bench (row vddmin), slow corner
     - met: VDDmin 0.894 V, with VREF 0.59 mV from its value at 1.2 V at 0.95 V
   * - R23
     - The design review cited a brown-out budget from a document outside the
       project.
     - the project does not stand alone
     - The budgets the project uses are in its own notes (galvoltwatch budgets).
     - doc/budgets.md
     - met
   * - R24
     - CI took 1076 s, and the mismatch rows at three corners add about 140
       core-minutes.
     - degrades the 30 min target
     - Threshold bench shortened from 180 to 150 us, the VDDmin sweep a 305 us
       ramp, no run that crawls through the power-up (R19), the power-up bench
       ending at 80 us and the KLU solver. A 50 ns power-up step, reltol 1e-4
       and trtol 7 each stopped a run on a too-small step and were not kept (the
       README lists each attempt).
     - CI wall time and each bench's core-minutes in the README
     - open: 3109 s (CI run of commit 4662946), with 335 core-minutes in the
       circuit's configuration, against 2906 s and 352 core-minutes in that of
       commit a839e50 (signoff/pending, README)
   * - R25
     - The kit's LU.b check passes the 288-unit bipolar array, since it counts
       the npn13G2's own uncontacted P+ ring as a tie and passes any N+ area
       that touches the tie zone. By our rule (every part of every N+ area
       within 20 um of a contacted tie) 168 areas failed.
     - latch-up risk inside the array
     - Two contacted ptap strips across the array, symmetric about its centre.
     - the project's rule script (rows layout_lu_b and layout_rules)
     - met: no area over 20 um (the farthest at 19.4 um)
   * - R26
     - The plan's T-switch grounds its middle node while off, so the VREF-side
       NMOS has 0.5 V across it at VGS = 0 and leaked 3.2 nA out of VREF at the
       fast corner, 85 C, which is 5 mV off VREF and 10 mV off the threshold.
       Once that was fixed, gate tunnelling of the NMOS gates at VDD put 0.4 nA
       into VREF while the switch was on.
     - degrades the threshold in normal operation
     - The middle node is held at VDD while off, the NMOS devices are
       0.3/0.13 um and the PMOS devices 0.3/2 um (gvw_atb, failure note).
     - atb_switch block bench at the three corners; self-test bench
     - met: 43 pA into VREF off and 48 pA on, at the fast corner

   * - R27
     - The planted R1 fault was not caught. At the slow corner its threshold lies
       above the corner's 1.14 V, so the model bench's whole-circuit deck, which
       powered up to the corner's supply, found no falling trip and stopped. In
       one CI run the fault's own build stopped as well, because two KLayout runs
       shared the temporary directory in which the kit's PCell library writes a
       module of its own.
     - a planted fault not caught
     - The model's whole-circuit deck and the threshold bench power up to the top
       of the supply range ({vtop}) before they sweep down, and every KLayout run
       of the Makefile has a temporary directory of its own (failure note).
     - fault check of gvw_ref_core_r1_short, row model_threshold, every corner
     - met: under the R1 fault the model reads 1.112 to 1.145 V at the three
       corners and the fault check counts it caught
   * - R28
     - The threshold model carried a split of the reference's spread, made once at
       the typical corner, to the other corners by ratios of gains.
     - the model's spread did not come from its corner
     - The model bench steps each device of the reference loop in a DC sweep at
       the corner's operating point and scales each effect by the kit's mismatch
       for its size (Threshold model, Spread).
     - model bench, every corner, against the 30 samples of vth_fall_mc
     - met: the model's sigma is 9.59 (tt), 9.27 (slow) and 10.16 mV (fast),
       against 9.99, 9.68 and 10.60 mV for the 30 samples of vth_fall_mc
   * - R29
     - At the fast corner the OTA sat at -0.64 mV against -0.09 mV at tt, which
       moved the threshold 10 mV above tt's at 85 C and made its sigma 10.35 mV.
       The cause was the start-up block's pull-down on VG: two 1/1 um NMOS, off,
       leaked 3.5 nA at ff and 85 C, since a long channel has the lower threshold
       in this kit, and the OTA took an offset to supply it.
     - degrades margin; vth_fall_sigma missed at fast
     - MSUA and MSUB are 2/0.13 um, 0.74 nA off at the same corner (gvw_startup
       failure note). Settling at slow takes 19.1 us against 18.2 us before.
     - threshold bench at -40, 27 and 85 C, vth_fall_mc and vth_fall_sigma at
       every corner, model yield
     - met for the centring: the falling threshold at fast is 1.0457 to
       1.0461 V over -40 to 85 C against 1.0456 to 1.0463 V at tt, the 30
       samples' mean 1.0469 V against 1.0467 V, and the model's yield 99.999% at
       every corner. Open for the spread: 10.60 mV at fast (signoff/pending, R18)
   * - R30
     - The supply current at the fast corner's own 1.32 V and 85 C is over 4 uA,
       while the locked row holds it only at 1.2 V and 27 C.
     - a user budgets the worst case
     - A row of our own at each corner's own supply and temperature (idd_corner).
       The timer's trip string takes half the current through twice the
       resistance. A 9 MOhm divider met the current but made the assert time
       miss, and a timer at half its currents made the release at slow too late
       (supply current failure note).
     - supply bench, row idd_corner
     - open: 2.59 (tt), 1.76 (slow) and 4.21 uA (fast) at each corner's own
       supply and temperature, from 4.31 uA at fast (signoff/pending)
   * - R31
     - On a fresh clone the README's first command, ``make cycle``, stopped for
       want of the layouts that the configuration simulates.
     - the first command a new user runs fails
     - Every target depends on what it reads, and .ci/run runs the README's two
       commands on its clean checkout before the sign-off.
     - .ci/run
     - met: ``make cycle`` and ``make test`` pass on the clean clone
   * - R32
     - The leaf schematics were grids of devices joined by net labels alone, so
       their topology could not be read at a review.
     - the first view at a review is unreadable
     - Every leaf is redrawn with wires, and netgen matched each new netlist with
       the old one before any circuit changed (Leaf schematics).
     - xschem/compare_netlists.sh against commit e740cdc
     - met: all eight blocks match uniquely
   * - R33
     - The drawn core's 288 npn13G2 units come out of the extraction without
       selft=0, so they simulate with the kit's default self-heating, while the
       schematic turns it off. Under the R3 fault the model bench's reference
       deck at tt then stopped, its operating point ending in NaN in the units'
       thermal nodes, so the fault was not counted as caught.
     - a planted fault not caught; no figure of the clean circuit moves
       measurably
     - None kept. One threshold run at tt with selft=0 added to the extracted
       lines gave the same trips within 10 uV and the same run time (86 s). With
       selft=0 in the model bench's own copy of the netlist and its sensitivity
       sweep on the sparse solver, the R3 fault was caught at every corner, but
       under the R1 fault the sweep's operating point at tt failed instead.
     - fault check of gvw_ref_core_r3_short (CI run of commit 4662946); model
       bench runs on patched copies at the three corners; one threshold run on a
       copy of its run folder, outside signoff, tt, 27 C
     - open: the R3 fault is a listed miss (signoff/pending). A netlist of our
       own with the parameter added (signoff's extracted key) is the next step
   * - R34
     - After a 1 us power-down gvw_rst re-formed released from its charge.
     - breaks rst_ramp after a power-down
     - Supply-collapse hold on a 1 pF store (failure note).
     - rows powercycle_reset, dip_reset
     - met at every corner

R17's state does not release RST_N, and it ends below every falling threshold
that the specification allows, so it costs nothing at the corners. With mismatch
its end can move above a sample's falling threshold, and the release would then
wait for it. Breaking the OTA's self-bias loop at low supply (a tail current that
cannot exceed a fixed multiple of the start-up sense) is still the fix we expect
to try.

Retention variant
-----------------

The plan of galvoltwatch_ret was reviewed before its cells were sized, and V1 to
V5 are the faults found. The review benches of V1, V2 and V5 (copy, ota_headroom
and refok_trip in signoff/galvoltwatch_ret.toml, which no row reads) were run
with ``signoff sim`` on this revision's cells, in the run folders named; the
rows named are from the CI run that the README gives.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - Slow, -40 C, 0.9 to 0.72 V: M1 has 0.11 V of source-drain, and a copy M3
       whose drain sits lower would copy it 0.6% high, 2.4 mV of VREF.
     - blocks headroom_ref
     - M3 drives a 21-unit R3 string with VREF at the tap 14 units up, so its
       drain (R3TOP) sits at VA's level; M1 to M3 are single 54/10 um devices.
     - copy bench at slow, -40 C (build/review_copy, schematic core); row
       headroom_ref
     - met: M3 to M1 ratio 1.0001 at 0.9 V and 1.0002 at 0.72 V, a copy error
       of 0.016%; R3TOP 0.608 V against VA 0.610 V at 0.72 V; VREF 1.19 mV higher
   * - V2
     - Fast, 85 C, 0.99 V: with a = 0.75 the OTA's tail has 63 mV; at slow,
       -40 C, 0.72 V the pair has 47 mV.
     - blocks ref_stability and headroom_ref
     - M1 to M3 at W/L 5.4 lift VG to 0.34 V at slow, 0.72 V; the split's taps
       are bypassed by CTA and CTB (2 pF each) for the phase margin.
     - ota_headroom bench at slow 0.72 V and fast 0.99 V (build/review_ota_slow,
       build/review_ota_fast); row ref_stability at every corner
     - met: tail 0.165 V at slow and 0.104 V at fast; the four-device pair stack
       0.110 V (diode side) and 0.176 V at slow; the load 0.445 V and 0.378 V
       at slow. The pair's lower devices read 8 to 33 mV, as a stack of one
       long channel does
   * - V3
     - The plan's spread table gave 7.8 mV where the terms add to 9.4 mV, which
       leaves 2.7 sigma at the fast corner.
     - degrades margin; vth_fall_mc
     - The split from the same 1 x 162.25 um units as R2, not from units of
       four times the area, and the OTA of galvoltwatch; a wider OTA pair with a
       40 um CVG was simulated (ramp error 17% lower, start-up 6 to 12 us
       slower, phase margin 47.8 deg) and not kept.
     - rows vth_fall_mc and vth_fall_sigma (7 mV) at the three corners; the
       model's yield
     - open: see the README's results and signoff/pending. The model bench
       puts sigma at 9.6 to 10.1 mV, its yield at 98.5 to 99.6%
   * - V4
     - VREF's tap resistance times 1 pF gave 22 us for 1% before the core had
       started.
     - blocks ref_startup
     - CREF 0.6 pF (20 x 20 um) on a tap of 4 MOhm at slow, -40 C, 2.4 us.
     - startup bench at every corner; brownout bench's VREF excursion
     - open: settling 28 to 46 us, limited by the loop (the start-up failure
       note), listed in signoff/pending; VREF's excursion during the fall is in
       the README
   * - V5
     - gvw_startup reused at half the core current: QX starves and REF_OK never
       rises.
     - blocks function_tt, function_all and release_delay
     - gvw_startup_ret: RX of 36 units of 324.5 um (twice R2), QX and QY of Nx=2
       units, the VG copies scaled to M1's W/L.
     - cycle and powerup at every corner; refok_trip bench (build/review_trip)
     - met in the refok_trip bench: REF_OK rises at 0.583, 0.733 and 0.460 V
       (tt, slow, fast), under the rising threshold; the sense copy has 0.157 V
       at slow, -40 C where the supply crosses 0.81 V. cycle and powerup in the
       README
