# Model bench: the R3 fault stopped the reference deck

## Cause

Under the R3 fault (R3 drawn 20 um short, VREF about 10% low) the model bench's reference deck at tt found no operating point: the first one ended in NaN ("The temperature limiting function received NaN"), and gmin stepping, source stepping and the transient fallback failed after it. The extracted core's npn13G2 units come out of the extraction without selft=0, so they simulate with the kit's default self-heating and carry thermal nodes that the schematic leaves out. The bench stopped, and the fault check counts a stopped bench as no catch (CI run of commit 4662946). At slow and fast the model read 0.9472 and 0.9457 V under the fault, out of the window.

## Attempt

The bench took a copy of the netlist with selft=0 on those units for every deck, and ran its sensitivity sweep on the reference deck's sparse solver. The reference deck then converged under the R3 fault, and the fault failed model_threshold at every corner (0.9457 to 0.9472 V). Under the R1 fault the sensitivity sweep's operating point at tt failed instead. With the units as extracted and the sweep on KLU, the R1 fault is caught, so that is what the bench keeps, and the R3 fault is a listed miss in signoff/pending.

## Next step

A netlist of our own for the drawn core, signoff's extraction with selft=0 added and set as the cell's extracted netlist, so that every bench runs the units as the schematic has them.
