# Larger OTA pair: phase margin and start-up at the slow corner

## Cause

To cut the threshold's spread, the OTA pair was doubled in area, first as four 7/10 um NMOS a side and then as eight 3.5/10 um, and the PMOS load as two 8/10 um or two 16/10 um with two fingers. At the slow corner the reference loop's phase margin fell from 49.4 deg to 30 to 40 deg, and the reference took 29 to 45 us to settle after a supply step against the 20 us allowed. The pair's gate capacitance sits on VA and VB, and the load's on the mirror node inside the OTA, so each added non-dominant pole moved towards the loop's 50 to 65 kHz crossover. A larger VA capacitor did not bring the margin back. Doubling the load alone cost about 5 deg (49.8 to 45.0 deg with the doubled array).

## Fix

The OTA keeps its first-cut sizes (four 3.5/10 um a side, load two 4/10 um), and the spread is cut in the bipolar array instead (32 and 256 units). The slow corner's margin is then 51.5 deg on the schematic.

The figures come from `signoff sim` runs of the refloop, startup and headroom benches at the slow corner, on the schematics, one for each variant.
