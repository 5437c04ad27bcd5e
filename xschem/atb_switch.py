"""Types out the xschem schematic of gvw_atb from its device list."""
import sys
from pathlib import Path

from release_blocks import nmos, pmos, schematic

PORTS = [("io", "VDD"), ("io", "VSS"), ("in", "VREF"), ("in", "ATB_EN"), ("io", "ATB")]

ATB = [
    # enable buffer
    pmos("M1", "en_n", "ATB_EN", "VDD", 0.3, 0.5, "local copy of ATB_EN for the gates"),
    nmos("M2", "en_n", "ATB_EN", "VSS", 0.3, 0.5, "local copy of ATB_EN for the gates"),
    pmos("M3", "en", "en_n", "VDD", 0.3, 0.5, "drives four gates and wire"),
    nmos("M4", "en", "en_n", "VSS", 0.3, 0.5, "drives four gates and wire"),
    # VREF side, off during every threshold
    nmos("M5", "VREF", "en", "mid", 0.3, 0.13, "off at VGS -0.5 V; small gate, small tunnelling into VREF"),
    pmos("M6", "VREF", "en_n", "mid", 0.3, 2, "L 2, 43 pA off leakage into R3 at fast, 85 C"),
    # middle at VDD while off
    # Grounded, M5 leaked 3.2 nA from VREF at the fast corner, 85 C, which is
    # 5 mV across R3.
    pmos("M7", "mid", "en", "VDD", 0.3, 2, "L 2, since its off leakage reaches VREF while on"),
    # pad side
    nmos("M8", "mid", "en", "ATB", 0.3, 0.13, "small gate, small tunnelling into VREF"),
    pmos("M9", "mid", "en_n", "ATB", 0.5, 0.5, "with M8, 2 pF in under 0.3 us, far under R3 C"),
]


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent
    text = schematic(PORTS, ATB).replace("release_blocks.py", "atb_switch.py")
    with open(f"{out}/gvw_atb.sch", "w") as handle:
        handle.write(text)
