# gvw_divider_ret: the threshold could not be re-centred for the fast corner

## Cause

At the fast corner the variant's falling threshold sits 5 to 7 mV above the typical corner's (0.7993 V at 85 C against 0.7929 V at 27 C, and a mismatch mean of 0.7989 V against 0.7924 V in the CI run of commit 7edc3a8), so its top margin is the smaller one. Moving the code-4 target of xschem/divider_string.py from 0.790 V to any of 0.779 to 0.788 V changes the string's piece counts, and for every value tried the sheet's router stopped with "no route for t0" (or ran past 20 s), so no sheet was written.

## Status

The target stays at 0.790 V, where the sheet routes. All 90 mismatch samples still fall inside 0.755 to 0.825 V in that CI run (the highest 0.8199 V at fast). Re-centring needs the router to place a string of other piece counts first.
