# gvw_atb at the retention supply: the pass devices stay off

## Cause

galvoltwatch's ATB switch passes VREF through a 0.3/0.13 um NMOS and a PMOS on either side of its middle node. In the retention variant VREF is 0.40 V and the supply 0.855 V at the slow corner, so the NMOS sees VGS = 0.46 V against a short-channel threshold near 0.6 V at ss and -40 C, and the PMOS has only VREF (0.40 V) as its VSG. The atb_switch bench at the variant's levels measured 26 MOhm on at the slow corner, against 144 kOhm in galvoltwatch. With the 2 pF of the self-test's ATB load that is a 52 us time constant, longer than the 8 cycles that ATB_EN is high.

## Fix

gvw_atb_ret is the same T-switch with its two pass NMOS at 0.5/0.5 um, whose longer channel has the lower threshold. It measures 22 to 178 kOhm on over the variant's corners and crossings at their own supplies. A first try at 1/1 um reached 72 kOhm at the slow corner but leaked 187 pA into VREF with the switch on at the fast corner, which is gate tunnelling through the larger gates; 0.5/0.5 um leaks 84 pA there (48 pA in galvoltwatch), about 0.3 mV across VREF's 3.3 MOhm source while the switch is on. The off leakage (42 pA at fast) is that of the middle node's PMOS and did not change.

The figures come from the atb_switch bench of crossings/galvoltwatch_ret.toml on the schematics: gvw_atb in build/helper_blocks/reuse_supply, the sizing tries in build/helper_blocks/atb_ret_try and build/helper_blocks/atb_ret_size, and gvw_atb_ret in build/helper_blocks/ret_supply (uncommitted working tree of 2026-12-26).
