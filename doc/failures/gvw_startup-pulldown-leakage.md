# gvw_startup: pull-down leakage off-centres the fast corner

## Cause

The start-up pull-down on VG was two 1/1 um NMOS in series, gated off by REF_OK once the core runs. In this kit a long channel has the lower threshold (about 0.2 V against 0.5 V at 0.13 um), so at the fast corner and 85 C the off pair still carried 3.5 nA out of VG. The OTA must supply that current from its output, which takes an input offset of about 0.38 mV per nA. The reference loop carried it to VREF, and the falling threshold rose from 1.0461 V at -40 C to 1.0570 V at 85 C at the fast corner, against 1.0456 to 1.0463 V at tt (threshold bench, old deck, runs of this session). The typical corner's hot end was moved the same way by 4 mV.

The diode clamp's switch (MDS) leaks the other way, into VG, 0.56 nA at the same corner. A longer clamp switch (2/2 um) cut that to 0.17 nA but slowed the settling at the slow corner to 24.6 us against 20 us (startup bench), so the clamp was left as it was.

## Fix

MSUA and MSUB are 2/0.13 um. Off, they leak 0.74 nA at the fast corner and 85 C, and the OTA's operating point at fast moves from -0.62 mV to +0.41 mV. With the other leakage paths the fast corner's threshold now lies within 1 mV of typical at every temperature (1.0456 V at 85 C, threshold bench). The short devices turn on later at the slow corner, and the settling after a 1 us step there takes 19.1 us against 18.2 us before.

A third, short device under the long pair (2/0.13 um, same leakage) settled in 18.9 us, but the model bench's operating point at tt no longer converged with the new node, so it was not kept. Variants tried, each on the startup bench at the slow corner and by an operating point at the fast corner, 85 C:

| MSUA, MSUB | MDS | Leakage from VG at fast, 85 C | Settling at slow |
|---|---|---|---|
| 1/1 um | 2/0.5 um | 3.47 nA | 18.2 us |
| 1/0.13 um | 2/2 um | 0.37 nA | 24.6 us |
| 1/0.13 um | 2/0.5 um | 0.37 nA | 19.9 us |
| 1/0.13 um | 2/1 um | 0.37 nA | 19.1 us |
| 2/0.13 um | 2/1 um | 0.74 nA | 18.4 us (tt 16.5 us) |
| 2/0.13 um | 2/0.5 um | 0.74 nA | 19.1 us (kept) |
