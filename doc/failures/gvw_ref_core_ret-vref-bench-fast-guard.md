# gvw_ref_core_ret: VREF bench printed no VREF at the fast corner

The first sign-off run of gvw_ref_core_ret failed its vref row at the fast corner only. The operating point was regulated (VBS - VAS of 333 uV, VA at 0.374 V), but the deck printed no VREF.

Cause: the deck's guard against a false operating point, copied from the galvoltwatch core's bench with a tighter lower bound, asked for a gate drop (VDD - VG) above 0.25 V. M1 to M3 of the retention core are 54u/10u for a low VSG, which is about 0.21 V at ff, 85 C and 0.99 V, so the true solution was taken for a false one.

Fix: the lower bound is 0.1 V. The guard still rejects a railed amplifier through the input error bound, and VREF then reads 0.405 V at the fast corner (run folder build/signoff/gvw_ref_core_ret, uncommitted working tree of 26 December).
