# Model bench of galvoltwatch_ret: reference operating point and settling

Four faults stopped or misled the first runs of the model bench with `--variant ret`. Each is fixed in the bench or in the variant's decks, and none changes galvoltwatch's decks.

## Operating point in NaN

The first loop hints named the top nets, the OTA's tail and mirror nodes and the start-up block's latch, as galvoltwatch's do. At tt and 0.79 V the reference deck printed "The temperature limiting function received NaN", dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped on "timestep too small" with NaN on every node of the extracted core.

The start-up block's pull-up stack (mon_1 to mon_15, sixteen 0.15/10 um PMOS in series) has no good start without hints, and the Newton steps through it take the npn13G2 units' self-heating into NaN. With each set of nodes hinted from a settled power-up at tt:

| Hinted nodes | Operating point |
|---|---|
| top nets, OTA tail and mirror, start-up latch | fails, NaN |
| the same and the OTA's stack nodes | fails, NaN |
| the same and the RX string, or the other start-up nodes | converges through gmin stepping |
| the same and mon_1 to mon_15 | converges directly, 1.7 s |

Hints taken at tt alone then failed at the other corners (VA is 0.61 V at slow, -40 C and 0.37 V at fast, 85 C, against 0.48 V at tt). At slow the operating point fell back to a transient one and settled off regulation (VBE1 0.33 V, VA - VB 42 mV). At fast the sensitivity sweep's first point failed on KLU.

Fix: benches/ret/model_loop.sp hints the stack and the OTA's stack nodes, each as its level at 27 C and a slope in temperature through settled 150 us power-ups at the three corners (within 11 mV of each). benches/ret/model_mismatch.sp runs the sweep on the sparse solver, on which its first point converges at every corner.

## Offset step at the fast corner

With the hints above, the reference deck's first operating point at fast converged through dynamic gmin stepping, but the second, with vos at 1 mV for the OTA's gain, failed through every gmin and source step into NaN, with hints exact to the power-ups as well. Fix: benches/ret/model_reference.sp steps vos by a DC sweep (0 and 1 mV), so the second point starts from the first.

## Live-loop bound

The bench then stopped at "the reference is off regulation" with VA - VB at -0.79 mV, because VDD - VG was 0.293 V against galvoltwatch's bound of 0.3 to 0.8 V. That bound was set for galvoltwatch's stacked M1 to M3 at 1.045 V, and the variant's single 54/10 um devices run in weak inversion. Fix: the bench takes the bound from the variant, 0.15 to 0.6 V for galvoltwatch_ret, which still tells a live loop from VG stuck near either rail. The 2 mV bound on VA - VB is the same for both.

## Whole-circuit trip before the reference settled

At slow the whole circuit tripped 11.9 mV below the model. With galvoltwatch's supply profile (up to {vtop} in 5 us, held to 27 us, down to the ramp's start by 30 us) the variant's reference had not settled. Its VREF rises to 0.61 V at 30 us with VA - VB at -56 mV, settles about 80 us after the power-up, and after a fall of 16 mV/us dips by 16 mV and takes about 20 us to come back. At the trip VREF read 0.402 V with VA - VB at -3.8 mV. Fix: the whole-circuit deck takes its supply times from the variant, and galvoltwatch_ret's holds at {vtop} to 100 us and reaches the ramp's start at 110 us.
