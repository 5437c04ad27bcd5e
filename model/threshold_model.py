"""Falling-threshold model of galvoltwatch, fed by block simulations at one corner."""

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy import integrate, stats

import offset_budget as budget

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# READING NGSPICE
FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error|^\s*ERROR|failed!|"
                    r"interrupted due to error|Unable to open|no such vector|^Too (few|many) parameters", re.M)


def failures(log):
    """Lines of an ngspice log that void its figures."""
    return [line.strip() for line in log.splitlines() if FAILED.search(line)]


def figure(log, name):
    """The number printed as 'name = number'; a missing or garbled value fails.

    A measure prints its result once and a print again with more digits, so a
    name may come twice, but then both must agree."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if not found:
        raise ValueError(f"no {name} in the log")
    values = [float(word) for word in found]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name} is {found}")
    if any(not math.isclose(value, values[-1], rel_tol=1e-5, abs_tol=1e-12) for value in values):
        raise ValueError(f"{name} printed as {', '.join(found)}")
    return values[-1]


def read_table(path):
    """Two columns (a scale and one real vector) as written by wrdata with wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3 or len(lines[0]) != 2:
        raise ValueError(f"{path}: expected a header and two columns")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.shape[1] != 2 or not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"{path}: garbled rows")
    return rows[:, 0], rows[:, 1]


# NETLIST
def devices(netlist, cell, model, gate, widest=False):
    """(instance, w_um, l_um) of each device of a model in a cell with its gate on one net."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no cell {cell} in the netlist")
    found = []
    for line in body[0].splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == model and words[2].lower() == gate.lower():
            size = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            found.append((words[0].lower(), si_micro(size["w"]), si_micro(size["l"])))
    if widest and found:
        top = max(width for _, width, _ in found)
        found = [device for device in found if math.isclose(device[1], top)]
    if not found:
        raise ValueError(f"no {model} with its gate on {gate} in {cell}")
    return found


def si_micro(text):
    """A SPICE length in um: 10u, 1e-6, 0.16225m."""
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+?)([munp]?)", text.lower())
    if not match:
        raise ValueError(f"not a length: {text}")
    value = float(match[1])
    return value * scale[match[2]] if match[2] else value * 1e6


# EQUATIONS
def thermal_voltage_mv(temp_c):
    return 1000 * BOLTZMANN * (temp_c + 273.15) / CHARGE


def vbg(vbe1, dvbe, gain_g, ota_offset=0.0, tap_ratio=1.0):
    """VBG = VBE1 + G dVBE, less (1 + G) times VA - VB.

    The OTA holds its inputs at its offset, and where it reads VA and VB through
    taps at the fraction a, VA - VB is that offset over a."""
    return vbe1 + gain_g * dvbe - (1 + gain_g) * ota_offset / tap_ratio


def vref(r3_r2, bandgap, mirror_error=0.0):
    """VREF = (R3/R2) VBG, times 1 + e for the copy error of M3 and the strings' voltage coefficient."""
    return r3_r2 * bandgap * (1 + mirror_error)


def threshold(reference, cmp_offset, k4):
    """Falling threshold: the supply at which the tap meets VREF plus the comparator's offset."""
    if not np.all(np.asarray(k4) > 0):
        raise ValueError(f"tap ratio {k4!r}")
    return (reference + cmp_offset) / k4


def error_mv(model_v, whole_v):
    """Magnitude of the model's threshold less the whole circuit's, in mV."""
    return 1000 * abs(model_v - whole_v)


@dataclass
class Corner:
    """Figures of the block simulations at one corner, volts and ohms."""

    vbe1: float
    dvbe: float
    ota_offset: float
    r1: float
    r2: float
    r3: float
    vref_sim: float
    cmp_offset: float
    k4: float
    temp_c: float
    tap_ratio: float = 1.0     # a, the OTA's inputs over VA and VB

    @property
    def gain_g(self):
        return self.r2 / self.r1

    @property
    def r3_r2(self):
        return self.r3 / self.r2

    @property
    def va_vb(self):
        return self.ota_offset / self.tap_ratio

    @property
    def bandgap(self):
        return vbg(self.vbe1, self.dvbe, self.gain_g, self.ota_offset, self.tap_ratio)

    @property
    def mirror_error(self):
        """What VREF holds beyond (R3/R2) VBG: the copy error of M3 and the strings' voltage coefficient."""
        return self.vref_sim / vref(self.r3_r2, self.bandgap) - 1

    @property
    def vref(self):
        return vref(self.r3_r2, self.bandgap, self.mirror_error)

    @property
    def vth_fall(self):
        return threshold(self.vref, self.cmp_offset, self.k4)

    def gains(self):
        """Threshold change per unit of each source: V/V for offsets, V per unit for relative errors."""
        copy = self.r3_r2 * (1 + self.mirror_error) / self.k4
        return {"ota": (1 + self.gain_g) * copy / self.tap_ratio, "hbt": self.gain_g * copy,
                "cmp": 1 / self.k4, "vref": self.vref / self.k4,
                "divider": (1 - self.k4) * self.vth_fall}


# SPREAD
def comparator_sigma_mv(pair_area_um2, load_area_um2, load_gm_ratio):
    """Input-referred sigma of the comparator: pair, and load times its gm over the pair's."""
    pair = math.sqrt(2) * budget.NMOS_AVT_MV_UM / math.sqrt(pair_area_um2)
    load = math.sqrt(2) * budget.PMOS_AVT_MV_UM / math.sqrt(load_area_um2) * load_gm_ratio
    return math.hypot(pair, load)


def divider_sigma(design):
    """Relative sigma of the upper half against the lower, from the rhigh area on each side of the tap."""
    top = budget.device_sigma(budget.RHIGH_AR_UM, *design.divider_top)
    bottom = budget.device_sigma(budget.RHIGH_AR_UM, *design.divider_bottom)
    return math.hypot(top, bottom)


def contributions(corner, simulated, cmp_sigma_mv, design):
    """(name, source, threshold sigma in mV, kind) of every contributor at the corner.

    simulated holds the threshold sigma of each device group of the reference,
    from the sensitivity runs at this corner. kind tells where the draw lands in
    the Monte Carlo: 'vref' (relative), 'cmp' (volts at the comparator) or
    'divider' (relative to k4)."""
    if not simulated:
        raise ValueError("no simulated contributors")
    rows = [(name, "sensitivity at the corner, kit mismatch", sigma, "vref") for name, sigma in simulated.items()]
    pelgrom = dict((name, sigma) for name, _, sigma in budget.contributions(design))
    rows.append(("core rhigh", "Pelgrom, rhigh, at the corner's operating point", pelgrom["R1, R2A, R2B, R3"], "vref"))
    if "R2 tap ratio" in pelgrom:
        rows.append(("R2 tap ratio", "Pelgrom, rhigh, at the corner's VBE1", pelgrom["R2 tap ratio"], "vref"))
    rows.append(("comparator pair and load", "Pelgrom, gm ratio from the operating point",
                 cmp_sigma_mv * corner.gains()["cmp"], "cmp"))
    rows.append(("divider ratio", "Pelgrom, rhigh", 1000 * divider_sigma(design) * corner.gains()["divider"], "divider"))
    return rows


def total(rows):
    return math.sqrt(sum(row[2] ** 2 for row in rows))


# MONTE CARLO
def monte_carlo(corner, rows, draws, seed):
    """Thresholds of the model with every contributor drawn from its normal spread."""
    if draws < 2:
        raise ValueError("a Monte Carlo needs two draws at least")
    rng = np.random.default_rng(seed)
    vth = corner.vth_fall
    spread = {kind: math.sqrt(sum(row[2] ** 2 for row in rows if row[3] == kind)) / 1000 for kind in ("vref", "cmp", "divider")}
    reference = corner.vref * (1 + rng.standard_normal(draws) * spread["vref"] / vth)
    offset = corner.cmp_offset + rng.standard_normal(draws) * spread["cmp"] * corner.k4
    k4 = corner.k4 * (1 - rng.standard_normal(draws) * spread["divider"] / vth)
    return threshold(reference, offset, k4)


def yield_pct(thresholds, low, high):
    """Share of the thresholds inside low to high, in percent."""
    if not low < high:
        raise ValueError(f"window {low} to {high}")
    values = np.asarray(thresholds, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no thresholds, or some not finite")
    return 100.0 * np.count_nonzero((values >= low) & (values <= high)) / values.size


def normal_yield_pct(mean, sigma, low, high):
    return 100.0 * (stats.norm.cdf(high, mean, sigma) - stats.norm.cdf(low, mean, sigma))


# NOISE
def rms(frequency, density, upper=None):
    """RMS of a spectral density in units per root hertz, from the grid's start up to upper."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a spectrum needs two or more rising frequencies")
    if upper is not None:
        if not frequency[0] < upper <= frequency[-1]:
            raise ValueError(f"band edge {upper} Hz outside the grid")
        edge = np.interp(upper, frequency, density)
        inside = frequency < upper
        frequency = np.append(frequency[inside], upper)
        density = np.append(density[inside], edge)
    return math.sqrt(integrate.trapezoid(density ** 2, frequency))


def same_grid(*frequencies):
    first = np.asarray(frequencies[0], float)
    for other in frequencies[1:]:
        if np.shape(other) != first.shape or not np.allclose(other, first, rtol=1e-6):
            raise ValueError("spectra on different frequency grids")
    return first


def bandwidth(frequency, gain):
    """Frequency at which a gain has fallen 3 dB below its value at the lowest frequency."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the gain never falls 3 dB inside the grid")
    index = below[0]
    span = np.log(frequency[index - 1:index + 1])
    level = np.log(gain[index - 1:index + 1])
    return float(np.exp(np.interp(math.log(gain[0] / math.sqrt(2)), level[::-1], span[::-1])))
