# gvw_ref_core_ret: the split R2 cost the loop its phase margin

## Cause

The OTA reads VA and VB through the taps VAS and VBS, a quarter of the way down R2A and R2B. Each tap has a Thevenin resistance of 6.75 units (about 2 MOhm at slow, -40 C) into the OTA pair's gates. That pole, and the difference of the VA and VB nodes' responses, took 44 deg from the core's transfer at 30 kHz. With galvoltwatch's capacitors the loop had 31 deg of phase margin at slow, -40 C (unity gain at 35 kHz), and a doubled OTA bias gave 12 deg at 51 kHz. A larger CVA alone gave at most 37 deg.

## Fix

CTA and CTB (36 x 36 um, 2 pF each) bypass the upper part of each split, so the tap follows VA and VB above the split's corner frequency, as in a compensated probe divider. With them the margin is 48 deg at slow, 54 deg at tt and 62 deg at fast on the schematic. The drawn core with CVG at 40 x 40 um reads 51.3, 57.1 and 61.8 deg (signoff sim run build/lead_r2 of the working tree before this revision's commit).

The sweeps of the capacitors and the OTA bias were run on a netlist of the core written by a sizing script, outside the project, and are not kept.
