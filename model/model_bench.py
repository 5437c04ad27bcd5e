#!/usr/bin/env python3
"""Model bench: the threshold model from block simulations at one corner, against the whole circuit."""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import offset_budget as budget  # noqa: E402
import threshold_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches"

RAMP_SPAN = 0.030          # whole-circuit ramp, each side of the model's threshold
RAMP_RATE = 2000.0         # V/s, as in the threshold bench
NOISE_GRID = {"points": 20, "fstart": 1, "fstop": "1g"}
DRAWS = 100000
SEED = 20240611
RHIGH_RATIO = (0.9, 1.1)   # rhigh noise against 4kTR before .noise is trusted
REGULATION_MV = 2.0        # largest VA - VB of a regulated reference
THRESHOLD_STEP = 1e-3      # V of delvto in each sensitivity run
AREA_STEP = 0.02           # relative emitter area step of one npn13G2 unit
MOS_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
SUPPLIES = {"vdd", "vss"}
MIRROR_SPREAD = 0.01       # M1 to M3: VG branches within 1% of the largest gate area
TAP_MATCH = 1e-4           # R2A's tap ratio against R2B's


# VARIANTS
@dataclass(frozen=True)
class Variant:
    """Cell names, deck folders and drawn sizes of one variant of the monitor."""

    top: str
    core: str
    startup: str
    divider: str
    decks: tuple               # template folders, searched in order
    taps: bool                 # the OTA reads VA and VB through taps of the split R2
    design: dict               # the offset budget's drawn sizes where they differ
    gate_drop: tuple           # VDD - VG of a live loop, V
    supply_us: tuple           # whole circuit: up to {vtop}, held, down to the ramp's start

    @property
    def loop_cells(self):
        return (self.core, "gvw_ota", self.startup)


VARIANTS = {
    "base": Variant("galvoltwatch", "gvw_ref_core", "gvw_startup", "gvw_divider", (DECKS,), False, {}, (0.3, 0.8),
                    (5, 27, 30)),
    # M1 to M3 of the variant run in weak inversion at about 0.29 V, so its
    # bounds only tell a live loop from VG stuck near VDD or near VSS. Its
    # reference settles about 80 us after a power-up at the slow corner, and
    # recovers in about 20 us from a fall of 16 mV/us, so the whole circuit
    # holds at {vtop} to 100 us and falls to the ramp's start in 10 us.
    "ret": Variant("galvoltwatch_ret", "gvw_ref_core_ret", "gvw_startup_ret", "gvw_divider_ret",
                   (DECKS / "ret", DECKS), True, budget.RETENTION, (0.15, 0.6), (20, 100, 110)),
}


class BenchError(Exception):
    pass


# NGSPICE
def render(template, folders=(DECKS,), **values):
    found = [folder / template for folder in folders if (folder / template).is_file()]
    if not found:
        raise BenchError(f"no template {template} in {', '.join(str(folder) for folder in folders)}")
    text = found[0].read_text()
    for name, value in values.items():
        text = text.replace(f"<<{name}>>", str(value))
    left = re.findall(r"<<\w+>>", text)
    if left:
        raise BenchError(f"{template}: nothing given for {', '.join(sorted(set(left)))}")
    return text


def simulate(folder, name, text, sparse=False):
    """Runs one deck with ngspice -b and returns its log; any failure raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with code {done.returncode} on {deck}")
    failed = model.failures(log)
    if failed:
        raise BenchError(f"{deck}: {failed[0]}")
    if f"model bench: {name} done" not in log:
        raise BenchError(f"{deck} did not reach its end")
    if sparse and ("Using SPARSE 1.3" not in log or "Using KLU" in log):
        raise BenchError(f"{deck} did not run on the sparse solver")
    return log


def gm_over_id(name, instance, found, model_name):
    """Control lines that set a vector to the mean gm/Id of some devices."""
    lines = [f"let {name} = 0"]
    for device, _, _ in found:
        path = f"@n.{instance}.{device}.n{model_name}"
        lines.append(f"let {name} = {name} + abs({path}[gm]/{path}[ids])")
    lines += [f"let {name} = {name}/{len(found)}", f"print {name}"]
    return "\n".join(lines)


# MISMATCH SENSITIVITIES
def kit_avt(path):
    """The kit's threshold mismatch coefficients, mV um, for sg13_lv NMOS and PMOS."""
    text = Path(path).read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            raise BenchError(f"{path}: no delvto mismatch parameter for {kind}")
        found[kind] = 1000 * float(match[1])
        if not 0 < found[kind] < 100:
            raise BenchError(f"{path}: {kind} delvto mismatch of {found[kind]} mV um")
    return found


def cell_lines(netlist, cell):
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"no cell {cell} in the netlist")
    return [line.split() for line in body[0].splitlines()[1:]]


def sizes_of(words):
    size = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    return model.si_micro(size["w"]), model.si_micro(size["l"])


def channel_group(devices, start):
    """Devices joined to a net through channels, stopping at the supplies."""
    reached, nets, grown = set(), {start.lower()}, True
    while grown:
        grown = False
        for name, drain, source in devices:
            if name not in reached and (drain in nets or source in nets):
                reached.add(name)
                nets |= {drain, source} - SUPPLIES
                grown = True
    return reached


def mirror_devices(netlist, core):
    """(instance, w_um, l_um) of M1 to M3: the VG branches of the largest gate area.

    A branch is a set of PMOS on VG joined through channels, so a stack or the
    fingers of one device count once. The bias copies are far smaller, and
    width alone does not tell them apart once fingers are extracted."""
    mos = [words for words in cell_lines(netlist, core) if len(words) > 5 and words[0][0] in "xX" and
           words[5].lower() == "sg13_lv_pmos" and words[2].lower() == "vg" and words[1].lower() != words[3].lower()]
    if not mos:
        raise BenchError(f"no PMOS on VG in {core}")
    channels = [(w[0].lower(), w[1].lower(), w[3].lower()) for w in mos]
    area = {w[0].lower(): math.prod(sizes_of(w)) for w in mos}
    branches = {}
    for name, drain, source in channels:
        if not any(name in branch for branch in branches):
            start = drain if drain not in SUPPLIES else source
            branch = frozenset(channel_group(channels, start))
            branches[branch] = sum(area[member] for member in branch)
    largest = max(branches.values())
    mirror = set().union(*[branch for branch, total in branches.items() if total >= (1 - MIRROR_SPREAD) * largest])
    return [(w[0].lower(), *sizes_of(w)) for w in mos if w[0].lower() in mirror]


def hbt_banks(netlist, cell, nets=None):
    """{net: [(cell, instance), ...]} of the npn13G2 units of a cell and the cells it holds.

    Nets are named as in the top cell, and the substrate-only dummies (collector
    on VSS) are left out. Each instance is one unit whatever its Nx, because the
    kit draws its area error once an instance."""
    banks = {}
    for words in cell_lines(netlist, cell):
        if not words or words[0][0] not in "xX":
            continue
        mapped = [nets.get(word.lower(), word.lower()) if nets else word.lower() for word in words]
        if len(words) > 5 and words[5].lower() == "npn13g2":
            if mapped[1] != "vss":
                banks.setdefault(mapped[1], []).append((cell, words[0].lower()))
            continue
        plain = [word for word in words[1:] if "=" not in word]
        inner = re.search(rf"^\.subckt\s+{re.escape(plain[-1])}\s+(.*)$", netlist, re.M | re.I) if plain else None
        if inner:
            ports = [port.lower() for port in inner[1].split() if "=" not in port]
            for net, units in hbt_banks(netlist, plain[-1], dict(zip(ports, mapped[1:len(plain)]))).items():
                banks.setdefault(net, []).extend(units)
    return banks


def loop_devices(netlist, avt, variant=None):
    """(cell, instance, scale, group) of every device whose mismatch moves VREF.

    scale is the device's sigma over its step. MOS: the kit's delvto sigma for
    its W L against a gate step of THRESHOLD_STEP. Devices with drain and source
    on one net are dummies and are left out, and of the start-up block only the
    devices in a channel path from VG, whose leakage the OTA supplies. npn13G2:
    one Q1 and one Q8 unit, each standing for its bank of independent units."""
    variant = variant or VARIANTS["base"]
    mirror = {name for name, _, _ in mirror_devices(netlist, variant.core)}
    found = []
    for cell in variant.loop_cells:
        mos = [words for words in cell_lines(netlist, cell) if len(words) > 5 and words[0][0] in "xX" and
               words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos") and words[1].lower() != words[3].lower()]
        sizes = {words[0].lower(): sizes_of(words) for words in mos}
        on_vg = channel_group([(w[0].lower(), w[1].lower(), w[3].lower()) for w in mos], "VG")
        for words in mos:
            name, gate, kind = words[0].lower(), words[2].lower(), words[5].lower()[8:]
            if cell == variant.startup and name not in on_vg:
                continue
            width, length = sizes[name]
            peers = [sizes[w[0].lower()][0] for w in mos if w[2].lower() == gate and w[5].lower()[8:] == kind]
            sigma_mv = avt[kind] / math.sqrt(width * length)
            if cell == variant.core:
                group = "M1 to M3" if name in mirror else "bias copies"
            elif cell == "gvw_ota":
                group = ota_group(kind, gate, math.isclose(width, max(peers)))
            else:
                group = "start-up"
            found.append((cell, name, sigma_mv / (1000 * THRESHOLD_STEP), group))
    banks = hbt_banks(netlist, variant.core)
    if "va" not in banks or len(banks) != 2:
        raise BenchError(f"the reference core's npn13G2 units are on {sorted(banks)}, not VA and one other net")
    for _, units in sorted(banks.items()):
        scale = budget.HBT_AREA_SIGMA / AREA_STEP * math.sqrt(len(units))
        found.append((*units[0], scale, "npn13G2 units"))
    return found


def ota_group(kind, gate, widest):
    """The OTA's contributor a device belongs to, named as in the offset budget."""
    if kind == "nmos" and gate in ("inp", "inn"):
        return "OTA pair" if widest else "OTA sense and tail"
    return "OTA load" if gate == "lgate" else "OTA sense and tail"


def stepped_netlist(netlist, devices):
    """The netlist with a step source on each device, live at sweep point k of gvw_step.

    A MOS gets a source of THRESHOLD_STEP in series with its gate, the same as a
    change of its threshold. An npn13G2 unit gets a current of AREA_STEP times
    its own emitter current beside it, the same as a change of its area at one
    VBE."""
    index = {(cell, name): k + 1 for k, (cell, name, _, _) in enumerate(devices)}
    lines, cell, stepped = [], None, 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        k = index.get((cell, words[0].lower())) if words else None
        if k is None:
            lines.append(line)
            continue
        stepped += 1
        live = f"(abs(v(gvw_step)-{k}) < 0.5)"
        if words[5].lower() == "npn13g2":
            collector, emitter = words[1], words[3]
            words[3] = f"gvw_step_{k}"
            lines += [" ".join(words), f"vgvw_step_{k} gvw_step_{k} {emitter} 0",
                      f"bgvw_step_{k} {collector} {emitter} i = {AREA_STEP:g}*{live}*i(vgvw_step_{k})"]
        else:
            gate = words[2]
            words[2] = f"gvw_step_{k}"
            lines += [" ".join(words), f"bgvw_step_{k} gvw_step_{k} {gate} v = {THRESHOLD_STEP:g}*{live}"]
    if stepped != len(devices):
        raise BenchError(f"{len(devices) - stepped} stepped devices not found in the netlist")
    return "\n".join(lines) + "\n"


def threshold_sigmas(sweep, devices, k4):
    """Threshold sigma in mV of each group, root sum of squares over its devices.

    sweep holds VREF at the nominal point and then with each device stepped."""
    if len(sweep) != len(devices) + 1:
        raise ValueError(f"{len(sweep)} sweep points for {len(devices)} devices")
    squares = {}
    for moved, (_, _, scale, group) in zip(sweep[1:], devices):
        sigma_mv = 1000 * abs(moved - sweep[0]) * scale / k4
        squares[group] = squares.get(group, 0.0) + sigma_mv ** 2
    return {group: math.sqrt(value) for group, value in squares.items()}


# CORNER
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VTOP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def window(limits):
    """The falling threshold's window at trim code 4, from the locked limits."""
    with open(limits, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == "vth_fall":
            return float(row["min"]), float(row["max"])
    raise BenchError(f"{limits} has no vth_fall row")


def trip_supply(low, high):
    """Supply of the block decks: the middle of the falling threshold's window."""
    return round((low + high) / 2, 4)


def top_level(source, folder):
    """The top level with $ROOT written out, and the kit's standard cells if it uses any."""
    text = Path(source).read_text().replace("$ROOT", str(ROOT))
    if re.search(r"\bsg13g2_\w+_\d\b", text):
        cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        text = f'.include "{cells}"\n' + text
    path = folder / "top.spice"
    path.write_text(text)
    return path


# BLOCKS
def blocks(env, folder, netlist, vtrip, variant):
    common = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "dir": folder, **NOISE_GRID}
    folders = variant.decks
    loop = render("model_loop.sp", folders, vtrip=vtrip, temp=env["SIGNOFF_TEMP"])
    ota_pair = model.devices(netlist, "gvw_ota", "sg13_lv_nmos", "INP", widest=True)
    ota_load = model.devices(netlist, "gvw_ota", "sg13_lv_pmos", "lgate")
    mirror = mirror_devices(netlist, variant.core)
    reference_gm = "\n".join([gm_over_id("gmid_ota_pair", "xota", ota_pair, "sg13_lv_nmos"),
                              gm_over_id("gmid_ota_load", "xota", ota_load, "sg13_lv_pmos"),
                              gm_over_id("gmid_mirror", "xcore", mirror, "sg13_lv_pmos")])

    avt = kit_avt(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), MOS_MISMATCH))
    devices = loop_devices(netlist, avt, variant)
    stepped = folder / "stepped.spice"
    stepped.write_text(stepped_netlist(netlist, devices))
    decks = {
        "mismatch": (render("model_mismatch.sp", folders, header=env["SIGNOFF_HEADER"], netlist=stepped, loop=loop,
                            points=len(devices), dir=folder), False),
        "reference": (render("model_reference.sp", folders, loop=loop, gm_over_id=reference_gm, **common), True),
        "resistors": (render("model_resistors.sp", folders, **common), False),
        "rhigh": (render("model_rhigh.sp", folders, temp=env["SIGNOFF_TEMP"], **common), True),
    }
    with ThreadPoolExecutor(2) as pool:
        logs = dict(zip(decks, pool.map(lambda item: simulate(folder, item[0], *item[1]), decks.items())))

    figures = {}
    for name in ["vref_v", "vbe1_v", "vq8_v", "vb_v", "ota_offset_mv", "gate_drop_v", "ib_cmp_a", "vref_ota_v",
                 "gmid_ota_pair", "gmid_ota_load", "gmid_mirror"]:
        figures[name] = model.figure(logs["reference"], name)
    for name in ["r1_ohm", "r2a_ohm", "r2b_ohm", "r3_ohm"] + (["tap_a", "tap_b"] if variant.taps else []):
        figures[name] = model.figure(logs["resistors"], name)
    figures["tap_ratio"] = tap_ratio(figures) if variant.taps else 1.0
    figures["rhigh_noise_ratio"] = model.figure(logs["rhigh"], "rhigh_noise_ratio")
    va_vb_mv = 1000 * (figures["vbe1_v"] - figures["vb_v"])
    if abs(va_vb_mv) > REGULATION_MV or not variant.gate_drop[0] < figures["gate_drop_v"] < variant.gate_drop[1]:
        raise BenchError(f"the reference is off regulation: VA - VB {va_vb_mv:.2f} mV, "
                         f"gate drop {figures['gate_drop_v']:.3f} V")
    if not RHIGH_RATIO[0] <= figures["rhigh_noise_ratio"] <= RHIGH_RATIO[1]:
        raise BenchError(f"rhigh noise is {figures['rhigh_noise_ratio']:.3f} times 4kTR, so .noise is not trusted")

    cmp_pair = model.devices(netlist, "gvw_cmp", "sg13_lv_nmos", "INP")
    cmp_load = model.devices(netlist, "gvw_cmp", "sg13_lv_pmos", "mirror", widest=True)
    path_gm = "\n".join([gm_over_id("gmid_cmp_pair", "xcmp", cmp_pair, "sg13_lv_nmos"),
                         gm_over_id("gmid_cmp_load", "xcmp", cmp_load, "sg13_lv_pmos")])
    log = simulate(folder, "path", render("model_path.sp", folders, vtrip=vtrip, vref=f"{figures['vref_v']:.9g}",
                                          ibias=f"{abs(figures['ib_cmp_a']):.6g}", gm_over_id=path_gm,
                                          divider=variant.divider, **common), True)
    for name in ["vtrip_path", "k4", "tap_v", "stage1_v", "stage1_alone_v", "gmid_cmp_pair", "gmid_cmp_load"]:
        figures[name] = model.figure(log, name)
    figures["cmp_pair_um2"] = sum(width * length for _, width, length in cmp_pair)
    figures["cmp_load_um2"] = sum(width * length for _, width, length in cmp_load) / 2
    _, sweep = model.read_table(folder / "mismatch_sweep.txt")
    return figures, threshold_sigmas(sweep, devices, figures["k4"])


def tap_ratio(figures):
    """The fraction a of VA and VB at the OTA's inputs; both strings must agree."""
    tap_a, tap_b = figures["tap_a"], figures["tap_b"]
    if not 0 < tap_a < 1 or not math.isclose(tap_a, tap_b, rel_tol=TAP_MATCH):
        raise BenchError(f"R2's taps read {tap_a:.6f} on VA and {tap_b:.6f} on VB, not one ratio")
    return (tap_a + tap_b) / 2


def corner_of(figures, temp_c, taps=False):
    """The model's corner. The OTA's offset is taken at its inputs, VAS - VBS where it reads the taps."""
    ota_offset = figures["ota_offset_mv"] / 1000 if taps else figures["vbe1_v"] - figures["vb_v"]
    return model.Corner(
        vbe1=figures["vbe1_v"], dvbe=figures["vbe1_v"] - figures["vq8_v"], ota_offset=ota_offset,
        r1=figures["r1_ohm"], r2=figures["r2b_ohm"], r3=figures["r3_ohm"], vref_sim=figures["vref_v"],
        cmp_offset=figures["tap_v"] - figures["vref_v"], k4=figures["k4"], temp_c=temp_c,
        tap_ratio=figures["tap_ratio"])


def corner_design(corner, figures, drawn=None):
    """The offset budget's design with this corner's operating point, on the variant's drawn sizes."""
    operating = dict(
        vref=corner.vref, vbe1=corner.vbe1, dvbe_mv=1000 * corner.dvbe, gain_g=corner.gain_g, k4=corner.k4,
        tap_ratio=corner.tap_ratio,
        ota_load_gm_ratio=figures["gmid_ota_load"] / figures["gmid_ota_pair"], mirror_gm_id=figures["gmid_mirror"],
        cmp_load_gm_ratio=figures["gmid_cmp_load"] / figures["gmid_cmp_pair"],
        thermal_voltage_mv=model.thermal_voltage_mv(corner.temp_c))
    return budget.Design(**{**(drawn or {}), **operating})


def noise(folder, corner):
    """Threshold noise in V rms (reference, divider and comparator, comparator alone) and the band's edge.

    Each density is referred to the threshold at its own frequency and summed
    from the grid's start up to the noise bandwidth of the comparator's first
    stage taken as one pole."""
    f_ref, vref_density = model.read_table(folder / "vref_noise.txt")
    f_supply, from_supply = model.read_table(folder / "gain_supply.txt")
    f_alone, alone = model.read_table(folder / "gain_alone.txt")
    f_path, path_density = model.read_table(folder / "path_noise.txt")
    f_cmp, cmp_density = model.read_table(folder / "cmp_noise.txt")
    frequency = model.same_grid(f_ref, f_supply, f_alone, f_path, f_cmp)
    upper = math.pi / 2 * model.bandwidth(frequency, alone)
    reference = model.rms(frequency, vref_density / corner.k4, upper)
    path = model.rms(frequency, path_density / from_supply, upper)
    comparator = model.rms(frequency, cmp_density / alone / corner.k4, upper)
    return reference, path, comparator, upper


# WHOLE CIRCUIT
def whole(env, folder, top, vth_model, variant):
    """The whole circuit's falling trip, from the top of the supply range down through the model's threshold."""
    vtop = float(env["SIGNOFF_VTOP"])
    start = min(vth_model + RAMP_SPAN, vtop)
    stop = vth_model - RAMP_SPAN
    up, hold, ramp = variant.supply_us
    end = ramp / 1e6 + (start - stop) / RAMP_RATE
    text = render("model_whole.sp", variant.decks, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                  top=top, top_cell=variant.top, vtop=f"{vtop:g}", vstart=f"{start:.5f}", vstop=f"{stop:.5f}",
                  tend=f"{end * 1e6:.3f}u", t_up=f"{up}u", t_hold=f"{hold}u", t_ramp=f"{ramp}u")
    log = simulate(folder, "whole", text)
    trip = model.figure(log, "whole_vth_fall_v")
    if model.figure(log, "hys_at_trip_v") > 0.1 * vtop:
        raise BenchError("HYS was high at the whole circuit's falling trip")
    return trip


def run(args):
    env = environment()
    variant = VARIANTS[args.variant]
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    temp_c = float(env["SIGNOFF_TEMP"])
    low, high = window(args.limits or ROOT / f"signoff/{variant.top}.limits.toml")
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    top = top_level(args.top or ROOT / f"spice/{variant.top}.spice", folder)

    figures, simulated = blocks(env, folder, netlist, trip_supply(low, high), variant)
    corner = corner_of(figures, temp_c, variant.taps)
    design = corner_design(corner, figures, variant.design)
    gains = corner.gains()
    cmp_sigma = model.comparator_sigma_mv(figures["cmp_pair_um2"], figures["cmp_load_um2"],
                                          figures["gmid_cmp_load"] / figures["gmid_cmp_pair"])
    rows = model.contributions(corner, simulated, cmp_sigma, design)
    sigma_mv = model.total(rows)
    draws = model.monte_carlo(corner, rows, DRAWS, SEED)
    reference, path, comparator, band = noise(folder, corner)
    vth = corner.vth_fall
    trip = whole(env, folder, top, vth, variant)

    printed = {
        "vth_fall_v": vth,
        "whole_vth_fall_v": trip,
        "error_mv": model.error_mv(vth, trip),
        "sigma_mv": sigma_mv,
        "sigma_pelgrom_mv": budget.total(budget.contributions(design)),
        "yield_pct": model.yield_pct(draws, low, high),
        "yield_normal_pct": model.normal_yield_pct(vth, sigma_mv / 1000, low, high),
        "mc_mean_v": float(draws.mean()),
        "noise_mv": 1000 * math.hypot(reference, path),
        "noise_ref_mv": 1000 * reference,
        "noise_divider_mv": 1000 * math.sqrt(max(path ** 2 - comparator ** 2, 0.0)),
        "noise_cmp_mv": 1000 * comparator,
        "noise_band_khz": band / 1000,
        "rhigh_noise_ratio": figures["rhigh_noise_ratio"],
        "vref_v": corner.vref,
        "vbg_v": corner.bandgap,
        "vbe1_v": corner.vbe1,
        "dvbe_mv": 1000 * corner.dvbe,
        "gain_g": corner.gain_g,
        "r3_r2": corner.r3_r2,
        "mirror_error_pct": 100 * corner.mirror_error,
        "k4": corner.k4,
        "ota_offset_mv": 1000 * corner.ota_offset,
        "cmp_offset_mv": 1000 * corner.cmp_offset,
        "gain_ota": gains["ota"],
        "gain_ota_sim": (figures["vref_v"] - figures["vref_ota_v"]) / 1e-3 / corner.k4,
        "gain_hbt": gains["hbt"],
        "gain_cmp": gains["cmp"],
        "shift_ota_mv": -1000 * corner.ota_offset * gains["ota"],
        "shift_cmp_mv": 1000 * corner.cmp_offset * gains["cmp"],
        "gmid_mirror": figures["gmid_mirror"],
        "gm_ratio_ota_load": figures["gmid_ota_load"] / figures["gmid_ota_pair"],
        "gm_ratio_cmp_load": figures["gmid_cmp_load"] / figures["gmid_cmp_pair"],
    }
    if variant.taps:
        printed["tap_ratio"] = corner.tap_ratio
        printed["va_vb_mv"] = 1000 * corner.va_vb
    for name, _, sigma, _ in rows:
        printed[f"sigma_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}_mv"] = sigma
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", choices=VARIANTS, default="base",
                        help="ret: the 0.9 V retention variant, galvoltwatch_ret")
    parser.add_argument("--top", help="top-level netlist (default: the variant's in spice/)")
    parser.add_argument("--limits", help="locked limits (default: the variant's in signoff/)")
    args = parser.parse_args(argv)
    try:
        printed = run(args)
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"model bench failed: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
