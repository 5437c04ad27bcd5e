# gvw_atb: a grounded middle leaks VREF away at the fast corner

## Cause

The plan's T-switch grounds the node between its two transmission gates while the switch is off. The VREF-side NMOS then has its gate and its lower terminal both at VSS and 0.5 V across it. At the fast corner, 85 C, that device (0.3/2 um) leaked 3.2 nA out of VREF, and R3 (about 1.6 MOhm there) turns that into 5 mV off VREF, or 10 mV off the falling threshold, in every normal operation. A lone device of the same size with zero junction area leaked the same, so the current is the channel's and not a junction's.

## Fix

A PMOS holds the middle node at VDD while the switch is off. The VREF-side NMOS then sits at VGS = -0.5 V, and the VREF-side PMOS (gate at VDD, VSG = 0) is what leaks: 43 pA into VREF at the fast corner, 0.41 pA at tt and 0.04 pA at slow, under 0.1 mV across R3. The middle node still shields VREF from whatever the pad carries, which is the purpose of the T.

The switch then leaked the other way while on. In the self-test bench at the fast corner VREF stood 0.66 mV high with ATB connected and came back when the switch opened, which is about 0.4 nA into VREF. Most of it was gate tunnelling from the two NMOS gates at VDD into channels at 0.5 V (0.3/2 and 0.5/0.5 um), and some the off leakage of the middle node's PMOS at L = 0.5 um. The NMOS devices are now 0.3/0.13 um, which the VGS of -0.5 V keeps off, and the PMOS is 0.3/2 um. With the switch on, 48 pA reaches VREF at the fast corner. The on-resistance is 12 to 144 kOhm, so 2 pF on ATB follows VREF within 0.3 us and VREF's own R3 C sets the settling.

The figures come from the atb_switch bench at the three corners (`signoff sim` of the block bench during the design), the self-test bench at the fast corner, and single-device decks run at the fast corner.
