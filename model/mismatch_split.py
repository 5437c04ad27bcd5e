#!/usr/bin/env python3
"""Split the reference's mismatch by device group, by sampling VREF with the kit's
mismatch switched off (mm_ok=0) on every device outside the group."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "npn13G2", "cap_cmim")
CELLS = ("gvw_ref_core", "gvw_ota", "gvw_startup")

# CORNERS
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "vdd": 1.14, "temp": -40},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "vdd": 1.32, "temp": 85},
}

# DEVICE GROUPS
# Each group names the devices whose mismatch is drawn, as (cell, instance pattern).
GROUPS = {
    "all": [(".*", ".*")],
    "npn13G2 units": [("gvw_hbt_array", ".*")],
    "OTA pair": [("gvw_ota", r"XMN[12]")],
    "OTA load": [("gvw_ota", r"XMP[12]")],
    "OTA sense and tail": [("gvw_ota", r"XM(S|PS|N[345])")],
    "M1 to M3": [("gvw_ref_core", r"XM[123][A-Z]")],
    "bias copies": [("gvw_ref_core", r"XMB")],
    "core rhigh": [("gvw_ref_core", r"XR")],
    "start-up": [("gvw_startup", ".*")],
}

BLOCKS = """reference mismatch split
{header}
.include "{cells}"
xcore vdd 0 vg va vb vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core
xota vdd 0 vb va vg ib_ota ota_mir gvw_ota
xstartup vdd 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr vdd 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
rsup sup vdd 10
"""

# An operating point from the settled state of a power-up at the typical corner.
# Where it lands elsewhere (VREF off by more than 50 mV, or no convergence) the
# sample is run again as a 50 us power-up.
OPERATING_POINT = """vsup sup 0 {vdd}
.nodeset v(ib_cmp)=0.21 v(ib_ota)=0.26 v(ib_su)=0.59 v(ib_tmr)=0.00 v(va)=0.53 v(vb)=0.53 v(vref)=0.50
+ v(ota_mir)={vdd-0.43} v(ref_ok)={vdd} v(vg)={vdd-0.42} v(xota.lgate)={vdd-0.46} v(xota.tail)=0.23
+ v(xota.smir)={vdd-0.44} v(xota.stail)=0.21 v(xstartup.na)={vdd-0.05} v(xstartup.nb)=0.01
+ v(xstartup.okb)={vdd} v(xstartup.pb)={vdd} v(xstartup.refn)=0.00 v(xstartup.sun)=0.00
.control
op
let vref = v(vref)
echo "vref_v = $&vref"
.endc
.end
"""

POWER_UP = """vsup sup 0 pwl(0 0 1u {vdd})
.save v(vref)
.tran 50n 50u
.control
run
meas tran vref avg v(vref) from=40u to=50u
echo "vref_v = $&vref"
.endc
.end
"""


def switch_off(text, group):
    """The netlist with mm_ok=0 on every kit device outside the group."""
    lines = []
    cell = ""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = ""
        elif words and words[0][0] in "xX" and any(device in words for device in KIT_DEVICES):
            drawn = any(re.fullmatch(cells, cell) and re.match(names, words[0]) for cells, names in group)
            if not drawn:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def figure(log, name):
    """The value printed as 'name = number'; a missing or garbled figure fails."""
    if re.search(r"Timestep too small|simulation\(s\) aborted|^Error", log, re.M):
        raise ValueError(f"simulation failed before {name}")
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.M)
    if not match:
        raise ValueError(f"no {name} in the log")
    return float(match[1])


def sigma(values):
    """Sample standard deviation, n - 1 in the denominator."""
    if len(values) < 2:
        raise ValueError("a spread needs two values at least")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def header(corner, seed):
    settings = CORNERS[corner]
    libs = [("cornerMOSlv.lib", settings["mos"]), ("cornerRES.lib", settings["res"]),
            ("cornerCAP.lib", settings["cap"]), ("cornerHBT.lib", settings["hbt"])]
    models = os.path.expandvars(MODELS)
    lines = [f".lib {models}/{name} {section}_mismatch" for name, section in libs]
    lines += [f".option seed={seed} method=gear reltol=1e-5 trtol=1 gmin=1e-13 rshunt=1e13", f".temp {settings['temp']}"]
    return "\n".join(lines)


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result.stdout


def run(folder, corner, seed, cells):
    folder.mkdir(parents=True, exist_ok=True)
    vdd = CORNERS[corner]["vdd"]
    blocks = BLOCKS.format(header=header(corner, seed), cells=cells)
    try:
        value = figure(simulate(folder, "op", blocks + OPERATING_POINT.replace("{vdd}", f"{vdd}")
                                .replace("{vdd-", f"{{{vdd}-")), "vref_v")
        if abs(value - 0.5) < 0.05:
            return value
    except ValueError:
        pass
    return figure(simulate(folder, "tran", blocks + POWER_UP.replace("{vdd}", f"{vdd}")), "vref_v")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--samples", type=int, default=50)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--gain", type=float, default=2.09, help="VREF to falling threshold")
    parser.add_argument("--groups", nargs="*", default=list(GROUPS))
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--out", default="build/split")
    args = parser.parse_args()

    out = Path(args.out).resolve()
    netlist = "".join(Path(args.netlists, f"{cell}.spice").read_text() for cell in CELLS)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(
            Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")).glob("*.osdi"))))
    os.environ["SPICE_USERINIT_DIR"] = str(out / "spice")

    jobs = []
    for name in args.groups:
        slug = re.sub(r"\W+", "_", name)
        cells = out / f"{slug}.spice"
        cells.write_text(switch_off(netlist, GROUPS[name]))
        jobs += [(name, out / args.corner / slug / str(seed), seed, cells) for seed in range(1, args.samples + 1)]

    with ThreadPoolExecutor(args.jobs) as pool:
        values = list(pool.map(lambda job: run(job[1], args.corner, job[2], job[3]), jobs))

    print(f"corner {args.corner}, {args.samples} samples a group, VREF sigma times {args.gain} to the threshold")
    for name in args.groups:
        group = [value for job, value in zip(jobs, values) if job[0] == name]
        print(f"{name:22s} vref_sigma_mv = {1000 * sigma(group):.3f}  threshold_sigma_mv = "
              f"{1000 * args.gain * sigma(group):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
