# gvw_timer: power-up runs crawl with the comparator's wells on its tail

## Cause

The first cut of the rebuilt timer tied the bulk of its PMOS input pair to the tail node, for a little more headroom at the slow corner. Before the core's current arrives that node is held by nothing but junctions and the 10 TOhm node shunt. Two of the 30 power-up samples at the fast corner (samples 11 and 12) then crawled through the first microseconds of the ramp: one of them took 46 s for the first 5 us of a run that finishes in under a minute, and neither ended in 5 minutes.

## Fix

The pair's bulk is at VDD. With that change alone the same sample ran its first 5 us in 3.7 s, and all 90 power-up samples completed. The pair keeps its saturation margin, since the trip level is at most 0.36 V.

The figures come from `signoff sim` runs of the power-up bench with 30 samples at each corner, and from runs of one sample's deck by hand with the bulk moved, made while the timer was designed.
