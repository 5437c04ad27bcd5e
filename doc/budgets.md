# Budgets

These are the budgets that the design is held to. They start from the plan's and follow the design where a bench showed the plan wrong. Figures that a run measured are in the README, the offset budget and the design review, each with its run.

## Reference

The core sets VBG = VBE1 + G dVBE with G = R2/R1, and VREF = (R3/R2) VBG = 0.50 V. The Q1 and Q8 banks are 32 and 256 npn13G2 units, so a unit carries about 3.5 nA at 27 C. At that density the zero-TC gain is G = 9.33 (R2 is 18 units of 162.25 um, R1 two pieces of 156.46 um). The code-4 tap is k4 = 0.478, so the comparator's offset reaches the falling threshold times 2.09, an error in dVBE about 9.3 times and the OTA's offset about 10.3 times.

## Threshold

The falling threshold at code 4 must lie in 1.00 to 1.09 V, centred on 1.045 V. We keep 10 mV of the window for process and temperature and 35 mV for mismatch, so the threshold's sigma must stay at or under 10 mV (3.5 sigma). The split of that sigma by contributor is in the offset budget.

## Brown-out response

At the slow corner and -40 C a 1 us fall from 1.2 V crosses a 1.09 V threshold at 0.44 us and a 1.00 V threshold at 0.8 us. From the crossing to RST_N at 10% of VDD we allow 1.0 us:

| Stage | Allowance |
|---|---|
| Tap node | 0.2 us |
| Comparator | 0.6 us |
| gvw_rst and the RST_N load | 0.2 us |

During the fall the OTA must sink the current that VG's coupling draws, and M3's drain capacitance injects charge into R3. VREF must move by less than 5 mV during the fall, which sets the OTA tail current and the 1 pF VREF capacitor.

## Headroom

At the slow corner, -40 C and 0.95 V, every device must keep its saturation margin:

| Node | Need |
|---|---|
| OTA tail, drain to source | over 0.1 V |
| OTA pair, drain to source | over 0.1 V |
| M1 and M2, source to drain | over 0.12 V |
| M3, source to drain (VDD less VREF) | over 0.12 V |
| Comparator tail, drain to source | over 0.1 V |

VDDmin, the lowest supply at which VREF stays within 3 mV of its value at 1.2 V, must be under 0.92 V.

## Release delay

The delay must lie in 10 to 40 us from the rising crossing on any supply path, and our own rows keep 1 us at each end. After a step at the slow corner VREF's start-up overshoot holds CMP_OK low for about 17 us past the crossing, so the count there must stay under about 22 us. At the fast corner the count alone is the delay and must stay over 11 us. The count is 8 R C, from an rppd string and a MIM capacitor that span about 1.5 between those corners, so it is set near 16.5 us at the typical corner.

## Supply current

The specification allows 4 uA at 1.2 V and 27 C, and a row of our own holds the same 4 uA at each corner's own supply and temperature, the worst case a user budgets. rhigh moves by plus 25% and minus 25% at the resistor corners, and the core's current with it, so the fast corner draws about 30% more than the typical at the same supply. At its own 1.32 V and 85 C the core's PTAT current and the strings' negative temperature coefficient add about 20% more (supply current failure note, with the split by block).

| Consumer | Typical current |
|---|---|
| Core branches M1, M2 and M3 | 0.72 uA |
| OTA tail and bias diodes | 0.35 uA |
| Comparator | 0.40 uA |
| Divider | 0.40 uA |
| Start-up leg and REF_OK detector | 0.10 uA |
| Timer copies of its 24 nA share, and the reset latch | 0.24 uA |
