# Ramp bench stopped at the crossing, and a rule bench that read no netlist

## Cause

The release bench on a 3 ms ramp first ran with a 1 us time step. At the typical and slow corners it stopped with "timestep too small" in one npn13G2 unit of the core at the moment the supply crossed the rising threshold, where the comparator, the reset latch and the divider's hysteresis switch all move. The gmin and shunt settings did not change that.

The rule bench first named the three GDS files on its command line. signoff refused its figures because the command never read $SIGNOFF_NETLIST, so they could not be shown to be this circuit's.

## Fix

The ramp bench runs at a 200 ns step, and it finishes at every corner (17.9 us at tt, 32.98 us at slow). The power-up bench keeps its 20 ns step, though 50 ns gave the same figure on one sample, for the same reason.

The rule script takes --netlist and measures the layouts of the netlist's subcircuits that have a GDS in build/gds. The bench passes $SIGNOFF_NETLIST, so it measures exactly the blocks the circuit is simulated from.

The figures come from runs of the ramp deck by hand with the step and options changed, and from the CI run of this revision.
