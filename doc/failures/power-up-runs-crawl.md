# Runs that crawl through the power-up on the extracted core

## Cause

With the three drawn blocks simulated from their extracted netlists, a few runs took many minutes for the first microseconds of the supply ramp, where every other run of the same bench took about a minute in all. The threshold bench's 28th mismatch sample at the fast corner needed 36 s for the first 3 us with the default gmin of 1e-12, and the trim-code bench at code 0 at the typical corner did the same with gmin 1e-15, which had cured the first. Newton iterations there diverged (the kit's resistor models warned of terminal voltages beyond their limits). We did not find the node, and the two settings failed on different runs, which points to the conditioning of the high-impedance nodes of the extracted netlists before the reference starts rather than to one device.

## Fix

The configuration's transient options take gmin 1e-13 and a 10 TOhm shunt from every node to ground (rshunt). Both runs then take about a minute, and their falling thresholds move by 0.1 mV against the default settings. A 1 TOhm shunt was as fast but moved the thresholds by 0.7 mV, so it was not used. A run that still stops or crawls fails its row, as before.

The figures come from runs of the two decks by hand with the options changed, first over 6 us and then whole.
