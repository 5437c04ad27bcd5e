# Substrate ties inside the bipolar array

## Cause

The first drawn reference core had its 16 x 18 npn13G2 array and the ring of dummy units inside one ptap ring, with no tie inside. The kit's KLayout deck passed it, because its LU.b check takes the npn13G2 PCell's own uncontacted P+ ring as a tie and passes any N+ area that touches the tie zone at all. Our rule script asks that every part of every N+ area lie within 20 um of a P+ tie with a contact, and it counted 168 units' collector areas beyond that, up to about 65 um from the ring at the array's centre.

## Fix

Two contacted ptap strips run across the full width of the array between unit rows 4 and 5 and rows 10 and 11, symmetric about the centre so that the Q1 block stays centred, each tied to the ring on Metal1. The farthest N+ now lies 19.4 um from a tie, and the rule script counts none.

The figures come from `python3 layout/rules.py` on the two versions of build/gds/gvw_ref_core.gds, and from `signoff run signoff/gvw_ref_core.toml`, which passes DRC and LVS on both.
