# Reference core bench: a false operating point with an ideal amplifier

## Cause

The block's own VREF bench closes the core's loop with an ideal error amplifier in the deck. A plain voltage-controlled source of gain 1000 let the operating point settle with VG about 386 V above VDD, a solution that no transistor amplifier can reach.

## Fix

The amplifier is a behavioural source whose output is held between VDD less 1 V and VDD, driving VG through 100 kOhm with 10 pF to VDD. The bench prints VREF only when VB and VA agree within 1 mV and VDD less VG lies between 0.3 and 0.8 V, so a point off regulation leaves the row without a value and fails it.

The figures come from `signoff run signoff/gvw_ref_core.toml` on the extracted core at the three corners.
