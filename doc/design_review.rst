Design review
=============

The plan was reviewed before any design work by working concrete cases through it
at the worst corner. Each fault below has its failing case, its severity, the fix
that the design carries, the bench or run that covers it, and its status in this
revision. R1 to R11 come from the first review of the plan and R12 to R16 from a
second reading of it. R17 was found by a bench of this revision.

Figures are from the CI run of this revision (``signoff run
signoff/galvoltwatch.toml`` in ``.ci/run`` on a clean clone) on the schematics,
at the corners named. Status is one of: met (the covering run passes), open (listed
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
     - met: 1.0443 to 1.0546 V over three corners and -40, 27, 85 C; 1.0199 to
       1.0735 V in 30 samples
   * - R2
     - At slow, -40 C and 0.95 V the OTA pair and M1 to M3 run out of headroom and
       VREF collapses.
     - blocks headroom_ref
     - OTA pair biased with a low source voltage, M1 to M3 at gm/Id near 15 with
       540 um2 a device.
     - headroom bench (row headroom_ref); VDDmin sweep of the core (row vddmin),
       slow corner
     - met: VREF moves 0.80 mV from 1.2 to 0.95 V; VDDmin 0.914 V
   * - R3
     - The settled core current is 0.68 of typical at slow, -40 C, so a fixed
       REF_OK trip may never fire, or the start-up leg fights the OTA.
     - blocks release_delay, function_all
     - REF_OK needs both a core copy above a VBE/R current of the same rhigh and a
       balanced OTA sense pair. It rises at 92 to 122% of the settled current.
     - startup and cycle benches at every corner; supply dwells at 0.60 to 0.95 V
       (row dwell_reset) at every corner
     - met: REF_OK at 7.0 to 13.6 us after a 1 us step; RST_N at most 0.016% of
       VDD in every dwell
   * - R4
     - At these current densities zero TC needs G = 9.0, and the plan's 10.3 moves
       the threshold by -15 and +16 mV at the temperature ends.
     - degrades margin
     - G = 9.0 (R1 two units, R2A and R2B 18 units each).
     - threshold bench at -40, 27 and 85 C; the model bench is not built
     - met: 5 mV over temperature at the typical corner
   * - R5
     - Release delay at slow, -40 C reaches 39 to 40 us against 40 us.
     - blocks release_delay
     - Typical delay near 20 us from a 0.81 pF MIM and the core's 0.1 I copy, with
       a long-channel Schmitt trigger.
     - release bench at every corner
     - met on the release bench: 10.58 (fast), 19.55 (tt), 34.18 us (slow).
       Open on the cycle bench at slow, where VDD ramps on to 1.32 V: 38.3 us
       after REF_OK rises, about 40.4 us after VDD passes the static rising
       threshold
   * - R6
     - The plan's mismatch budget left out the OTA load and the route of M1 and M2
       errors into Q1.
     - degrades margin
     - Budget redone by contributor and sized by Pelgrom's law (Offset budget of
       the falling threshold).
     - vth_fall_mc, 30 samples, against the budget's sigma
     - open: budget 9.35 mV, samples 12.36 mV; every sample in the window
   * - R7
     - CI time: power-up and threshold runs of 2 to 3 min each would use most of
       the CI budget.
     - degrades the 30 min target
     - Threshold by a 2 mV/us ramp only near the trips; HBT self-heating off.
     - run times measured and recorded in the README
     - met: see the README for the run times and the CI wall time
   * - R8
     - Self-test forcing CMP_OK high hides a brown-out during the test.
     - blocks assert_time during self-test
     - TEST_HOLD sets the reset latch for the whole test (pin in gvw_rst, tied
       low until the sequencer exists).
     - self-test bench with a fall during the test
     - not built
   * - R9
     - During the 1 us fall VG's coupling and M3's drain capacitance sag VREF, so
       the overdrive at 0.95 V shrinks and RST_N is late at slow.
     - blocks assert_time at slow
     - 1 pF on VREF, VG decoupled to VDD, OTA tail at 1.25 I.
     - brownout bench at every corner, VREF's excursion printed
     - open: assert time 1.15 to 1.22 us (met), but VREF moves 8.3 (slow) to
       13.5 mV (fast) against the 5 mV of the brown-out budget (galvoltwatch budgets,
       Brown-out response)
   * - R10
     - Connecting the 2 pF test bus to VREF during a comparator step disturbs it,
       so a good part fails the test.
     - blocks selftest
     - ATB_EN only after both comparator steps, through a T-switch.
     - self-test bench with 2 pF on ATB
     - not built
   * - R11
     - A dip grazing the threshold gives CMP_OK a pulse of a few ns, and a gated
       RST_N pulses with it and returns with no delay.
     - degrades, no locked row
     - Reset latch in gvw_rst: any cause sets it, and it clears only once the
       timer capacitor is empty.
     - graze bench, dips to 1.030 to 1.050 V at the typical corner (rows
       graze_clean and graze_trips)
     - met: no short pulse; the dips to 1.038 V and below reset and give a
       full 19.5 us delay, and those to 1.040 V and above do not reset
   * - R12
     - With a 50% REF_OK trip, a supply held at 0.70 V leaves a starved core whose
       current is above the trip while VREF is below the rising tap, so RST_N is
       released at 0.70 V.
     - blocks the power-on function
     - REF_OK also needs the OTA's sense pair to be balanced, which a starved
       core cannot give (R3's fix).
     - dwell bench, 100 us at 0.60 to 0.95 V after power-up and after a fall
       from release, every corner
     - met: RST_N at most 0.016% of VDD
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
     - self-test bench
     - not built; the rule is kept in signoff/pending
   * - R16
     - If CLK comes from logic that RST_N resets, a self-test stops its own clock
       and holds the system in reset at a healthy supply.
     - blocks recovery
     - A requirement on the CLK pin: its source keeps running while RST_N is low
       and is not reset by RST_N (README, pins).
     - logic bench with CLK stopped during a test
     - not built; the requirement is stated with the pin
   * - R17
     - At slow, -40 C the reference has a second stable state below about 0.98 V
       on a rising supply (entered at 0.81 V on a falling one): VG near VSS,
       the self-biased OTA at high current with its PMOS load out of headroom,
       and VREF near VDD. A fresh operating point at 0.95 V lands in it.
     - degrades margin, safe side
     - None yet. VREF near VDD keeps CMP_OK low, so RST_N is held while the state
       lasts. The headroom bench comes down from 1.2 V in a transient.
     - lowlatch bench, supply 0.80 V and back, every corner (row
       low_supply_latch); dwell bench
     - open: the state ends at 0.981 V at slow, 19 mV under the lowest falling
       threshold allowed; none at tt or fast

R17's state does not release RST_N, and it ends below every falling threshold
that the specification allows, so it costs nothing at the corners. With mismatch
its end can move above a sample's falling threshold, and the release would then
wait for it. Breaking the OTA's self-bias loop at low supply (a tail current that
cannot exceed a fixed multiple of the start-up sense) is the fix we expect to try
with the corner work.
