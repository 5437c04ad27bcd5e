# Whole-circuit benches swept the supply before the variant's reference had settled

## Cause

The threshold and trim benches held the supply for 20 us after power-up before their sweeps, which suited galvoltwatch's reference (19.1 us at slow). galvoltwatch_ret's reference settles in 28 to 46 us, so at tt, -40 C the falling sweep started while VREF was still 0.495 V and the bench read a falling threshold of 0.918 V. The variant's headroom bench read VREF 26 mV off at slow for the same reason.

## Fix

The benches give each reference's start-up allowance as the parameter ref_settle, from benches/ref_settle.spice (20 us, galvoltwatch) or benches/ref_settle_ret.spice (70 us, galvoltwatch_ret, put in place by benches/retarget.py), and the threshold and trim benches hold the supply that long before they sweep it. The product netlists do not carry the parameter, so a netlist that holds both monitors has no shared global for it. galvoltwatch's decks come out with the same times as before. The variant's headroom deck runs 60 us later than galvoltwatch's.

The power-up bench had the same fault in another form: it ended at 80 us, and at the slow corner the variant releases at 86.8 us, so the CI run of commit 7edc3a8 gave no power-up figure there. The deck now runs to 60 us plus ref_settle (80 us for galvoltwatch, as before); one run at the slow corner (`signoff sim`, build/lead_pu) gives RST_N at most 0.022% of VDD, and galvoltwatch's slow-corner figure is unchanged.
