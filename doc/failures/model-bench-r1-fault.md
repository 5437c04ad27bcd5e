# Model bench: the R1 fault was not caught

## Cause

Two causes, each enough alone.

- The model bench's whole-circuit deck powered up to the corner's own supply and swept down from 30 mV above the model's threshold. With R1 drawn 20 um short the threshold rises to about 1.13 V at tt and above the slow corner's 1.14 V, so at slow the faulted part was never released, the deck found no falling trip and the bench stopped. The fault check counts a stopped bench as no catch.
- In one CI run the fault's own build failed: the R1 and R3 fault builds ran `make gds` at the same moment, and the kit's PCell library writes a helper module into Python's temporary directory, imports it and removes it, so one KLayout run stopped with `FileNotFoundError: /tmp/via_stack_code_pre.py`.

## Fix

- The whole-circuit deck of the model bench, and the threshold bench, power up to the top of the supply range ({vtop}) and sweep down from there, so a part whose threshold lies anywhere in the supply range gives its figures. The block decks of the model run at the middle of the falling threshold's window, read from the locked limits.
- Every KLayout run of the Makefile gets a temporary directory of its own.
