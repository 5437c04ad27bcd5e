"""Falling-threshold mismatch budget of galvoltwatch by Pelgrom's area law."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field

# KIT MISMATCH COEFFICIENTS, 1 SIGMA PER DEVICE
NMOS_AVT_MV_UM = 3.9
PMOS_AVT_MV_UM = 2.2
HBT_AREA_SIGMA = 0.10          # every npn13G2 instance, whatever its Nx
RHIGH_AR_UM = 0.048            # sigma(dR/R) = 0.048 um / sqrt(W L)
THERMAL_VOLTAGE_MV = 25.85     # 27 C

# galvoltwatch_ret's drawn sizes, where they differ from galvoltwatch's
RETENTION = {
    "r1": (1.0, 584.0),                          # four 146 um pieces
    "r2": (1.0, 5841.0),                         # R2A and R2B, each 36 units
    "r3": (1.0, 2271.5),                         # the 14 units below VREF's tap
    "tap_ratio": 0.75,                           # 27 of 36 units below VAS and VBS
    "q1_share": 0.54,                            # Q1 in its branch, typical corner
    "divider_top": (1.0, 1060.95),               # drawn area above the code-4 tap
    "divider_bottom": (1.0, 1087.58),            # and below it
}


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def device_sigma(coefficient, width_um, length_um):
    """Pelgrom: one device's sigma for a coefficient in units times um."""
    _positive(coefficient=coefficient, width_um=width_um, length_um=length_um)
    return coefficient / math.sqrt(width_um * length_um)


def pair_sigma(coefficient, width_um, length_um):
    """Sigma of the difference of two equal devices."""
    return math.sqrt(2.0) * device_sigma(coefficient, width_um, length_um)


def hbt_bank_sigma(units):
    """Relative area sigma of a bank of parallel npn13G2 instances."""
    _positive(units=units)
    return HBT_AREA_SIGMA / math.sqrt(units)


@dataclass
class Design:
    """Operating point and device sizes; lengths and widths in um, currents in uA."""

    vref: float = 0.500
    vbe1: float = 0.516                          # 3.5 nA a Q8 unit
    dvbe_mv: float = 54.8
    gain_g: float = 9.33
    k4: float = 0.47844
    q1_units: int = 32
    q8_units: int = 256
    q1_share: float = 0.48                       # share of a branch's current in Q1
    ota_pair: tuple = (3.5, 40.0)                # MN1: four 3.5/10 in series
    ota_load: tuple = (4.0, 20.0)                # MP1: two 4/10 in series
    ota_load_gm_ratio: float = 0.45              # gm of the load over gm of the pair
    mirror: tuple = (54.0, 10.0)                 # M1, M2 and M3, each three 18/10
    mirror_gm_id: float = 15.0                   # 1/V
    r1: tuple = (1.0, 312.92)                    # two 156.46 um pieces
    r2: tuple = (1.0, 2920.5)                    # R2A and R2B, each 18 units
    r3: tuple = (1.0, 1947.0)                    # twelve units drawn, 8.75 in value
    cmp_pair: tuple = (6.0, 4.0)
    cmp_load: tuple = (2.0, 10.0)
    cmp_load_gm_ratio: float = 0.4
    divider_top: tuple = (1.0, 1049.8)           # total drawn area above the code-4 tap
    divider_bottom: tuple = (1.0, 963.2)         # and below it
    tap_ratio: float = 1.0                       # a: the OTA reads VA and VB on taps of R2A and R2B
    thermal_voltage_mv: float = THERMAL_VOLTAGE_MV
    extras: dict = field(default_factory=dict)

    @property
    def vbg(self):
        return self.vbe1 + self.gain_g * self.dvbe_mv / 1000.0

    @property
    def threshold(self):
        return self.vref / self.k4

    @property
    def gain_vbg(self):
        """Threshold change for a unit change of VBG."""
        return (self.vref / self.vbg) / self.k4

    @property
    def gain_dvbe(self):
        return self.gain_g * self.gain_vbg

    @property
    def gain_va_vb(self):
        """Threshold change for a unit change of VA - VB."""
        return (1.0 + self.gain_g) * self.gain_vbg

    @property
    def gain_ota(self):
        """Threshold change for a unit offset at the OTA's inputs, which reaches VA - VB over a."""
        return self.gain_va_vb / self.tap_ratio

    @property
    def gain_cmp(self):
        return 1.0 / self.k4


def contributions(design):
    """Threshold sigma in mV of each contributor, as (name, rule, sigma_mv)."""
    d = design
    if not 0.0 < d.tap_ratio <= 1.0:
        raise ValueError(f"tap ratio must lie above 0 and at most 1, not {d.tap_ratio!r}")
    vt = d.thermal_voltage_mv
    rows = []

    s1, s8 = hbt_bank_sigma(d.q1_units), hbt_bank_sigma(d.q8_units)
    vbg_mv = vt * math.hypot((1.0 + d.gain_g) * s1, d.gain_g * s8)
    rows.append(("npn13G2 area", f"Q1 {d.q1_units}, Q8 {d.q8_units} units, 10% each", vbg_mv * d.gain_vbg))

    ota_pair = pair_sigma(NMOS_AVT_MV_UM, *d.ota_pair)
    rows.append(("OTA pair", f"NMOS {d.ota_pair[0]:g}/{d.ota_pair[1]:g}, {ota_pair:.2f} mV", ota_pair * d.gain_ota))

    ota_load = pair_sigma(PMOS_AVT_MV_UM, *d.ota_load) * d.ota_load_gm_ratio
    rows.append(("OTA load", f"PMOS {d.ota_load[0]:g}/{d.ota_load[1]:g}, gm ratio {d.ota_load_gm_ratio:g}", ota_load * d.gain_ota))

    mirror_vth = device_sigma(PMOS_AVT_MV_UM, *d.mirror)
    copy_error = d.mirror_gm_id * mirror_vth / 1000.0 * math.sqrt(1.5)
    rows.append(("M3 against M1 and M2", f"PMOS {d.mirror[0]:g}/{d.mirror[1]:g}, gm/Id {d.mirror_gm_id:g}", copy_error * d.threshold * 1000.0))

    branch_error = d.mirror_gm_id * mirror_vth / 1000.0 * math.sqrt(2.0)
    rows.append(("M1 against M2", f"error lands in Q1 ({d.q1_share:.0%} of the branch)", vt * branch_error / d.q1_share * d.gain_dvbe))

    e1 = device_sigma(RHIGH_AR_UM, *d.r1)
    e2 = device_sigma(RHIGH_AR_UM, *d.r2)
    e3 = device_sigma(RHIGH_AR_UM, *d.r3)
    ptat_share = d.gain_g * d.dvbe_mv / 1000.0 / d.vbg
    relative = math.sqrt(e3 ** 2 + (ptat_share * e1) ** 2 + ((1 - ptat_share) * e2 / math.sqrt(2.0)) ** 2)
    r2_split = vt * (d.vbe1 / d.vbg) / d.q1_share * e2 * math.sqrt(2.0) * d.gain_dvbe
    rows.append(("R1, R2A, R2B, R3", "rhigh, 0.048 um / sqrt(W L)", math.hypot(relative * d.threshold * 1000.0, r2_split)))

    if d.tap_ratio != 1.0:
        rows.append(("R2 tap ratio", f"a = {d.tap_ratio:g} on each side", tap_sigma(d) * d.vbe1 * d.gain_va_vb * 1000.0))

    cmp = math.hypot(pair_sigma(NMOS_AVT_MV_UM, *d.cmp_pair), pair_sigma(PMOS_AVT_MV_UM, *d.cmp_load) * d.cmp_load_gm_ratio)
    rows.append(("Comparator pair and mirror", f"NMOS {d.cmp_pair[0]:g}/{d.cmp_pair[1]:g}, times {d.gain_cmp:.2f}", cmp * d.gain_cmp))

    top = device_sigma(RHIGH_AR_UM, *d.divider_top)
    bottom = device_sigma(RHIGH_AR_UM, *d.divider_bottom)
    rows.append(("Divider ratio", "rhigh 1 um units", (1.0 - d.k4) * math.hypot(top, bottom) * d.threshold * 1000.0))
    return rows


def tap_sigma(design):
    """Relative sigma of R2A's tap ratio against R2B's.

    With a = Rlow / (Rlow + Rhigh), da/a = (1 - a)(dRlow/Rlow - dRhigh/Rhigh),
    each part by its own share of the string's area. A difference of the two
    ratios moves VA - VB by that much of VA."""
    width, length = design.r2
    a = design.tap_ratio
    if not 0.0 < a < 1.0:
        raise ValueError(f"tap ratio must lie between 0 and 1, not {a!r}")
    low = device_sigma(RHIGH_AR_UM, width, a * length)
    high = device_sigma(RHIGH_AR_UM, width, (1.0 - a) * length)
    return math.sqrt(2.0) * (1.0 - a) * math.hypot(low, high)


def total(rows):
    return math.sqrt(sum(sigma ** 2 for _, _, sigma in rows))


def largest(rows):
    """The contributor with the largest sigma."""
    if not rows:
        raise ValueError("no contributors")
    return max(rows, key=lambda row: row[2])


def table(design):
    rows = contributions(design)
    lines = ["| Contributor | Sizing | Threshold sigma (mV) |", "|---|---|---|"]
    lines += [f"| {name} | {rule} | {sigma:.2f} |" for name, rule, sigma in rows]
    lines.append(f"| Total (root sum of squares) | | {total(rows):.2f} |")
    return "\n".join(lines)


def load(path):
    with open(path) as handle:
        values = json.load(handle)
    if not isinstance(values, dict):
        raise ValueError(f"{path}: expected an object of design values")
    known = Design.__dataclass_fields__
    unknown = sorted(set(values) - set(known))
    if unknown:
        raise ValueError(f"{path}: unknown design values {', '.join(unknown)}")
    values = {key: tuple(value) if isinstance(value, list) else value for key, value in values.items()}
    return Design(**values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", nargs="?", help="JSON file of design values (default: the drawn sizes)")
    args = parser.parse_args(argv)
    design = load(args.design) if args.design else Design()
    rows = contributions(design)
    print(table(design))
    print(f"\nthreshold = {design.threshold:.4f} V")
    print(f"gains: VBG {design.gain_vbg:.3f}, dVBE {design.gain_dvbe:.2f}, OTA {design.gain_ota:.2f}, comparator {design.gain_cmp:.2f}")
    print(f"sigma_mv = {total(rows):.2f}")
    print(f"largest = {largest(rows)[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
