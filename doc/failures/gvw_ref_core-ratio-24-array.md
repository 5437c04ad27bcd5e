# A 1:24 bipolar array: a second operating point at the slow corner

## Cause

To cut every term that passes through G, the array was tried as 12 Q1 and 288 Q8 units (ratio 24, G = 5.8, R1 three pieces of 167.84 um). The loop bench's operating point at the slow corner then settled at VREF 0.81 V with 71 mV between the OTA's inputs, off regulation, and the reference took 31 us to settle after a supply step against the 20 us allowed. The larger ratio raises the loop's negative-feedback share and moves its start-up, which the rest of the reference was not designed for.

## Fix

Taken back. The array is 32 and 256 units (ratio 8) with G = 9.33. A larger ratio needs its own loop and start-up design.

The figures come from `signoff sim` runs of the refloop and startup benches at the slow corner on the schematics.
