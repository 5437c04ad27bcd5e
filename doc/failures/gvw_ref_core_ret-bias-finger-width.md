# gvw_ref_core_ret: bias copies drawn as single fingers over 10 um

## Cause

A first sizing of the variant's core gave the bias copies 36 um in one finger at L = 10 um. The kit's models are valid for W up to 10 um a finger, and these copies carried about a sixth of the current their width asked for (IB_CMP 20 nA where 87 nA was meant).

## Fix

Every device over 10 um is split into fingers of at most 10 um (M1 to M3 54 um in 6 fingers; the start-up's MPB1, MPB2 and MD 2, 3 and 10 fingers), and the bias copies are 7.2, 7.2 and 5.4 um at L = 2 um, which keeps their gate capacitance on VG small.
