#!/usr/bin/env python3
"""Plot the datasheet's curves from the run folders of a sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CORNERS = ("tt", "slow", "fast")
WINDOW_V = (1.00, 1.09)
WINDOW_RET_V = (0.755, 0.825)


# READING
def read_figures(path):
    """The figures a run printed as 'name = number'; the last of each name wins."""
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {match[1]} is not finite")
            figures[match[1]] = value
    return figures


def parse_folder(name):
    """Corner, parameter changes and sample number of a run folder's name.

    signoff names a folder after its point with every character outside
    letters, digits and . + - made '_', as in tt_temp_-40 or fast_sample_3.
    """
    corner, *parts = name.split("_")
    changes, sample = {}, 0
    if not re.fullmatch(r"[a-z]\w*", corner):
        raise ValueError(f"not a run folder name: {name!r}")
    if len(parts) >= 2 and parts[-2] == "sample":
        if not parts[-1].isdigit():
            raise ValueError(f"not a run folder name: {name!r}")
        sample, parts = int(parts[-1]), parts[:-2]
    if len(parts) % 2:
        raise ValueError(f"not a run folder name: {name!r}")
    for key, value in zip(parts[::2], parts[1::2]):
        if not re.fullmatch(r"[a-z]\w*", key) or not value:
            raise ValueError(f"not a run folder name: {name!r}")
        changes[key] = value
    return corner, changes, sample


def collect(spec, bench, figure):
    """(corner, changes, sample, value) for every run of a bench that printed the figure."""
    folder = Path(spec) / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise FileNotFoundError(f"{folder}: no runs")
    found = []
    for run in runs:
        log = run / "run.log"
        figures = read_figures(log if log.exists() else run / "command.log")
        if figure not in figures:
            raise ValueError(f"{run}: no figure {figure}")
        found.append((*parse_folder(run.name), figures[figure]))
    return found


def read_waves(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty")
    header = rows[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    data = {name: [] for name in header}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        for name, field in zip(header, fields):
            data[name].append(float(field))
    return data


# PLOTS
def _figure(width=6.4, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, *plt.subplots(figsize=(width, height), dpi=100)


def _save(plt, figure, output, source):
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": f"doc/plot_datasheet.py, from {source}"})
    plt.close(figure)


def plot_threshold_temperature(spec, output, window=WINDOW_V):
    plt, figure, axis = _figure()
    for corner, style in zip(CORNERS, ("o-", "s--", "^:")):
        for name, label in (("vth_fall_v", "falling"), ("vth_rise_v", "rising")):
            points = sorted((float(changes["temp"]), value) for run_corner, changes, sample, value
                            in collect(spec, "threshold", name)
                            if run_corner == corner and "temp" in changes and not sample)
            if not points:
                raise ValueError(f"no {name} over temperature at {corner}")
            axis.plot(*zip(*points), style, label=f"{corner}, {label}")
    for limit in window:
        axis.axhline(limit, color="grey", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("threshold (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    _save(plt, figure, output, "the threshold bench at -40, 27 and 85 C")


def plot_threshold_histogram(spec, output, window=WINDOW_V):
    plt, figure, axis = _figure()
    values = {corner: [value for run_corner, changes, sample, value in collect(spec, "threshold", "vth_fall_v")
                       if run_corner == corner and sample] for corner in CORNERS}
    if not all(values.values()):
        raise ValueError("no mismatch samples of the threshold at some corner")
    axis.hist([values[corner] for corner in CORNERS], bins=16, range=window, label=CORNERS)
    for limit in window:
        axis.axvline(limit, color="grey", linewidth=0.8)
    axis.set_xlabel("falling threshold, code 4 (V)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    _save(plt, figure, output, "the threshold bench's mismatch samples")


def plot_release(spec, output):
    benches = ("release", "release_step", "release_ramp", "release_hold")
    labels = ("10 mV/us", "1 us step", "3 ms ramp", "just above")
    plt, figure, axis = _figure()
    for offset, (bench, label) in enumerate(zip(benches, labels)):
        delays = {corner: value for corner, changes, sample, value in collect(spec, bench, "delay_us")
                  if not sample and not changes}
        axis.bar([index + 0.2 * offset - 0.3 for index in range(3)], [delays[corner] for corner in CORNERS],
                 width=0.2, label=label)
    axis.axhline(10, color="grey", linewidth=0.8)
    axis.axhline(40, color="grey", linewidth=0.8)
    axis.set_xticks(range(3), CORNERS)
    axis.set_ylabel("release delay (us)")
    axis.legend(fontsize=8, ncol=2)
    _save(plt, figure, output, "the release benches")


def plot_dips(spec, output):
    depths = {"1p10": 1.10, "1p06": 1.06, "1p03": 1.03, "1p00": 1.00, "0p90": 0.90, "0p70": 0.70}
    plt, figure, axis = _figure()
    runs = [run for run in Path(spec, "dips").iterdir() if run.is_dir()] if Path(spec, "dips").is_dir() else []
    if not runs:
        raise FileNotFoundError(f"{spec}/dips: no runs")
    widths = {run: parse_folder(run.name)[1].get("width", "1u") for run in runs}
    for run in sorted(runs, key=lambda run: float(widths[run].rstrip("u"))):
        figures = read_figures(run / "run.log")
        points = [(bottom, figures[f"low_us_{key}"]) for key, bottom in depths.items()]
        axis.plot(*zip(*points), "o-", label=f"{widths[run].rstrip('u')} us at the bottom")
    axis.set_xlabel("dip bottom (V)")
    axis.set_ylabel("RST_N low (us)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    _save(plt, figure, output, "the dips bench at the typical corner")


def plot_selftest(waves, output):
    names = ("time", "v(vdd)", "v(rst_n)", "v(st)", "v(pass)", "v(fail)", "v(atb)",
             "v(xdut.test_en)", "v(xdut.test_sel)", "v(xdut.test_hold)", "v(xdut.atb_en)")
    data = read_waves(waves, names)
    plt, figure, axes = _figure(7, 5.2)
    figure.clf()
    axes = figure.subplots(3, 1, sharex=True)
    time_us = [t * 1e6 for t in data["time"]]
    for name, label in (("v(vdd)", "VDD"), ("v(rst_n)", "RST_N")):
        axes[0].plot(time_us, data[name], label=label)
    for offset, (name, label) in enumerate((("v(st)", "ST"), ("v(xdut.test_hold)", "TEST_HOLD"),
                                            ("v(xdut.test_en)", "TEST_EN"), ("v(xdut.test_sel)", "TEST_SEL"),
                                            ("v(xdut.atb_en)", "ATB_EN"), ("v(pass)", "PASS"),
                                            ("v(fail)", "FAIL"))):
        axes[1].plot(time_us, [value + 1.5 * offset for value in data[name]], label=label)
    axes[1].set_yticks([0.6 + 1.5 * index for index in range(7)],
                       ["ST", "TEST_HOLD", "TEST_EN", "TEST_SEL", "ATB_EN", "PASS", "FAIL"], fontsize=7)
    axes[2].plot(time_us, data["v(atb)"], label="ATB, 2 pF")
    axes[0].set_ylabel("V")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[2].legend(fontsize=7, loc="upper right")
    for axis in axes:
        axis.grid(alpha=0.3)
    _save(plt, figure, output, "the selftest bench at the typical corner")


def plot_sequencer_layout(image, output):
    """The flow's own picture of the routed sequencer, reduced for the datasheet."""
    import matplotlib.image
    pixels = matplotlib.image.imread(image)
    plt, figure, axis = _figure(4, 4)
    axis.imshow(pixels)
    axis.set_axis_off()
    _save(plt, figure, output, "the OpenROAD flow's final_all picture of gvw_seq")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a run of signoff/galvoltwatch.toml")
    parser.add_argument("--dips", required=True, help="spec folder of a run of the dips bench")
    parser.add_argument("--flow", required=True, help="reports folder of a run of the flow bench")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--ret", help="spec folder of a run of signoff/galvoltwatch_ret.toml, for its two threshold plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if args.ret:
        plot_threshold_temperature(args.ret, out / "threshold_temperature_ret.png", WINDOW_RET_V)
        plot_threshold_histogram(args.ret, out / "threshold_mismatch_ret.png", WINDOW_RET_V)
    plot_threshold_temperature(args.spec, out / "threshold_temperature.png")
    plot_threshold_histogram(args.spec, out / "threshold_mismatch.png")
    plot_release(args.spec, out / "release_delay.png")
    plot_dips(args.dips, out / "dips.png")
    plot_selftest(Path(args.spec) / "selftest" / "tt" / "selftest_waves.txt", out / "selftest_tt.png")
    plot_sequencer_layout(Path(args.flow) / "final_all.webp.png", out / "layout_gvw_seq.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
