#!/usr/bin/env python3
import argparse
from pathlib import Path

from release_blocks import draw

# THRESHOLDS AND STRING
# galvoltwatch and its 0.9 V retention variant. The variant's test taps keep
# the base's margins scaled by 0.9/1.2, so TLO must read low up to 1.05 V and
# THI high down to 0.73 V. On the threshold bench's 2 mV/us ramps the variant's
# comparator adds about 5 mV to R_HYS's share and VREF another 6 to 12 mV, as
# its slower reference loop lags the supply and recovers from the dip to 0.72 V
# (R_HYS set for 14.6 mV read 22.8 to 31.7 mV, and for 7.6 mV 17.2 to 25.2 mV
# with the larger CVG), so R_HYS is set for 6.4 mV.
VARIANTS = {
    "base": dict(
        cell="gvw_divider",
        vref=0.500,           # V, the reference the taps are set for
        fall_code4=1.045,     # V, falling threshold at trim code 4
        trim_step=0.014,      # V a code
        hysteresis=0.023,     # V at code 4, from R_HYS alone
        test_low=1.55,        # V, TLO trips here, well above the 1.40 V it must pass
        test_high=0.88,       # V, THI trips here, well below the 0.97 V it must pass
        string_ohms=3.0e6,
        piece_ohms=19.5e3,    # about one trim step
        switch=(2, 2, "under 3k at slow, -40 C, 0.95 V"),
        mux=(0.5, "long L for low Vth at 0.95 V"),
    ),
    "ret": dict(
        cell="gvw_divider_ret",
        vref=0.400,
        fall_code4=0.790,
        trim_step=0.0105,
        hysteresis=0.0064,    # V, about 20 mV with the comparator's and VREF's shares on 2 mV/us ramps
        test_low=1.16,        # V, above the 1.05 V TLO must pass
        test_high=0.66,       # V, below the 0.73 V THI must pass
        string_ohms=3.2e6,    # 0.28 uA at 0.9 V
        piece_ohms=21.0e3,
        switch=(4, 4, "under 1k at slow, -40 C, 0.72 V"),
        mux=(2.0, "long L for low Vth, wide for the tap lag at 0.8 V"),
    ),
}
WIDTH = 1.0           # um
SHEET = 1360.0        # Ohm/sq at tt, 27 C
WIDTH_LOSS = 0.08     # um, model width reduction
HEADS = 160.0         # Ohm um, both contact heads together
GRID = 0.005          # um

MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def piece_ohms(length):
    return SHEET * length / (WIDTH - WIDTH_LOSS) + HEADS / WIDTH


def piece_length(ohms):
    length = (ohms - HEADS / WIDTH) * (WIDTH - WIDTH_LOSS) / SHEET
    return round(length / GRID) * GRID


def tap_targets(variant, vref):
    fall = variant["fall_code4"]
    taps = {"thi": vref / variant["test_high"]}
    for code in range(8):
        taps[f"t{code}"] = vref / (fall + (code - 4) * variant["trim_step"])
    taps["tlo"] = vref / variant["test_low"]
    # R_HYS sets the code-4 rising threshold when the switch shorts it.
    code4 = vref / fall
    gain = (fall + variant["hysteresis"]) / vref
    taps["bottom"] = (gain * code4 - 1) / (gain - 1)
    return taps


def segments(variant, taps):
    nodes = ["VDD"] + list(taps) + ["VSS"]
    ratio = dict(taps, VDD=1.0, VSS=0.0)
    result = []
    for upper, lower in zip(nodes, nodes[1:]):
        ohms = (ratio[upper] - ratio[lower]) * variant["string_ohms"]
        count = max(1, round(ohms / variant["piece_ohms"]))
        result.append((upper, lower, count, piece_length(ohms / count)))
    return result


def achieved(string):
    total = sum(count * piece_ohms(length) for _, _, count, length in string)
    below = total
    ratios = {}
    for upper, lower, count, length in string:
        below -= count * piece_ohms(length)
        ratios[lower] = below / total
    hys = string[-1][2] * piece_ohms(string[-1][3])
    return total, ratios, hys


# SCHEMATIC TEXT
def mos(kind, name, drain, gate, source, w, l, note, ng=1):
    finger = w / ng
    inner = (ng - 1) / 2
    area = finger * (0.34 + inner * 0.38)
    perimeter = 2 * (finger * (inner + 1) + 0.34 + inner * 0.38)
    body = "VSS" if kind == "n" else "VDD"
    attrs = (f"name={name} l={l:g}u w={w:g}u ng={ng} m=1 model=sg13_lv_{kind}mos spiceprefix=X\n{MOS_FORMAT}\n"
             f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")
    return dict(kind=f"{kind}mos", name=name, nets=dict(D=drain, G=gate, S=source, B=body), note=note,
                symbol=f"sg13g2_pr/sg13_lv_{kind}mos.sym", attrs=attrs)


def resistor(name, upper, lower, length):
    attrs = f"name={name} w={WIDTH:g}e-6 l={length:.4g}e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1"
    return dict(kind="rhigh", name=name, nets=dict(P=upper, M=lower), symbol="sg13g2_pr/rhigh.sym", attrs=attrs)


def wire_load(name, net, farads):
    return dict(kind="cpara", name=name, nets=dict(c0=net, c1="VSS"), note="",
                symbol="sg13g2_pr/cap_cpara.sym", attrs=f"name={name} model=cparasitic C={farads} spiceprefix=X")


# LAYOUT
# The string runs down columns of PIECES_A_COLUMN pieces. The rhigh symbol
# prints its unevaluated R= expression about 900 units wide below each piece,
# so columns sit 1000 apart.
PIECES_A_COLUMN = 26
PIECE_PITCH = 70
COLUMN_PITCH = 1000
BLOCK_ROWS = (130, 280, 430, 580)
DECODER_BANDS = (2300, 3250)


def build(variant, string, vref, script):
    devices, places, notes = [], {}, []

    # STRING
    index = 0
    for upper, lower, count, length in string:
        nodes = [upper] + [f"{lower}_piece{i}" for i in range(1, count)] + [lower]
        what = "R_HYS" if lower == "VSS" else f"{upper} to {lower}"
        first = index
        for i in range(count):
            column, row = divmod(index, PIECES_A_COLUMN)
            index += 1
            devices.append(resistor(f"R{index}", nodes[i], nodes[i + 1], length))
            places[f"R{index}"] = (COLUMN_PITCH * column, 250 + PIECE_PITCH * row)
        x, y = places[f"R{first + 1}"]
        notes.append(([f"R{i + 1}" for i in range(first, index)],
                      f"R{first + 1} to R{index}, {what}, {count} x {piece_ohms(length) / 1e3:.2f}k",
                      x + 180, y - 20))
    right = COLUMN_PITCH * ((index - 1) // PIECES_A_COLUMN) + COLUMN_PITCH

    # HYSTERESIS SWITCH
    width, fingers, note = variant["switch"]
    devices.append(mos("n", "MHYS", "bottom", "HYS", "VSS", width, 0.13, note, ng=fingers))
    places["MHYS"] = (right + 100, 1900)

    # DECODER
    inputs = ["TRIM0", "TRIM1", "TRIM2", "TEST_EN", "TEST_SEL"]
    for i, net in enumerate(inputs):
        devices.append(mos("p", f"MP{net}", f"{net.lower()}_b", net, "VDD", 0.5, 0.13, "logic, static"))
        devices.append(mos("n", f"MN{net}", f"{net.lower()}_b", net, "VSS", 0.3, 0.13, "logic, static"))
        places[f"MP{net}"] = (300 * i, DECODER_BANDS[0] + BLOCK_ROWS[0])
        places[f"MN{net}"] = (300 * i, DECODER_BANDS[0] + BLOCK_ROWS[3])
    selects = []
    for code in range(8):
        bits = [f"TRIM{b}" if not code >> b & 1 else f"trim{b}_b" for b in (2, 1, 0)]
        selects.append((f"t{code}", f"sel{code}", bits + ["TEST_EN"]))
    selects.append(("tlo", "sel_lo", ["test_en_b", "TEST_SEL"]))
    selects.append(("thi", "sel_hi", ["test_en_b", "test_sel_b"]))
    for i, (_, select, bits) in enumerate(selects):
        band, slot = divmod(i + 2, 6)
        x0, y0 = 900 * slot - 300, DECODER_BANDS[band]
        if band == 0:
            x0 += 300
        stack = ["VDD"] + [f"{select}_stack{k}" for k in range(1, len(bits))] + [select]
        for k, net in enumerate(bits):
            devices.append(mos("p", f"MP{select}_{k}", stack[k + 1], net, stack[k], 0.5, 0.13, "logic, static"))
            devices.append(mos("n", f"MN{select}_{k}", select, net, "VSS", 0.3, 0.13, "logic, static"))
            places[f"MP{select}_{k}"] = (x0 + 300, y0 + BLOCK_ROWS[k])
            places[f"MN{select}_{k}"] = (x0 + 550, y0 + BLOCK_ROWS[k] + 60)
        devices.append(mos("p", f"MP{select}", f"{select}_b", select, "VDD", 0.5, 0.13, "logic, static"))
        devices.append(mos("n", f"MN{select}", f"{select}_b", select, "VSS", 0.3, 0.13, "logic, static"))
        places[f"MP{select}"] = (x0 + 850, y0 + BLOCK_ROWS[0])
        places[f"MN{select}"] = (x0 + 850, y0 + BLOCK_ROWS[3])

    # TAP MUX
    for i, (tap, select, _) in enumerate(selects):
        width, note = variant["mux"]
        devices.append(mos("n", f"MN{tap}", tap, select, "TAP", width, 0.5, note))
        devices.append(mos("p", f"MP{tap}", tap, f"{select}_b", "TAP", width, 0.5, "pairs the NMOS below 0.5 V"))
        places[f"MN{tap}"] = (right + 100, 150 + 170 * i)
        places[f"MP{tap}"] = (right + 400, 150 + 170 * i)

    # WIRE LOADS
    for i, (tap, _, _) in enumerate(selects):
        devices.append(wire_load(f"C{i + 1}", tap, "4f"))
        places[f"C{i + 1}"] = (right + 720, 180 + 170 * i)
    devices.append(wire_load("C11", "TAP", "5f"))
    places["C11"] = (right + 720, 1850)
    devices.append(wire_load("C12", "bottom", "3f"))
    places["C12"] = (right + 400, 1900)

    notice = (f"Generated by {script} for VREF = {vref:.4f} V. "
              "Edit the script and run it again, not this file.")
    ports = [("io", "VDD"), ("io", "VSS"), ("in", "TRIM0"), ("in", "TRIM1"), ("in", "TRIM2"),
             ("in", "HYS"), ("in", "TEST_EN"), ("in", "TEST_SEL"), ("out", "TAP")]
    port_places = {net: ("left", DECODER_BANDS[0] + 200 + 40 * i)
                   for i, net in enumerate(["TRIM0", "TRIM1", "TRIM2", "TEST_EN", "TEST_SEL"])}
    port_places["HYS"] = ("left", 2050)
    port_places["TAP"] = ("right", 900)
    bands = [(0, 2100), (DECODER_BANDS[0], DECODER_BANDS[0] + 800), (DECODER_BANDS[1], DECODER_BANDS[1] + 800)]
    names = [tap for tap, _, _ in selects] + ["bottom"] + [s for _, s, _ in selects] + [f"{s}_b" for _, s, _ in selects]
    names += [f"{net.lower()}_b" for net in inputs]
    return draw(notice, ports, devices, places, port_places, bands, names, notes)


def main():
    parser = argparse.ArgumentParser(description="Types out a gvw_divider schematic from its tap ratios.")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="base")
    parser.add_argument("--vref", type=float, help="reference the taps are set for, V")
    parser.add_argument("--output", type=Path)
    args = parser.parse_args()
    variant = VARIANTS[args.variant]
    vref = variant["vref"] if args.vref is None else args.vref
    output = args.output or Path(__file__).with_name(variant["cell"] + ".sch")
    script = "xschem/divider_string.py" + ("" if args.variant == "base" else f" --variant {args.variant}")

    targets = tap_targets(variant, vref)
    string = segments(variant, targets)
    total, ratios, hys = achieved(string)

    print(f"string {total / 1e6:.4f} MOhm, {sum(c * l for _, _, c, l in string):.0f} um2 at {WIDTH:g} um wide, "
          f"{sum(c for _, _, c, _ in string)} pieces")
    print(f"{'segment':16}{'pieces':>7}{'length um':>11}{'tap':>6}{'target':>10}{'drawn':>10}{'trips at V':>12}")
    for upper, lower, count, length in string:
        line = f"{upper + ' to ' + lower:16}{count:7}{length:11.3f}"
        if lower in ratios and lower not in ("bottom", "VSS"):
            line += f"{lower:>6}{targets[lower]:10.5f}{ratios[lower]:10.5f}{vref / ratios[lower]:12.4f}"
        print(line)
    rising = (ratios["t4"] * total - hys) / (total - hys)
    print(f"R_HYS {hys / 1e3:.1f} kOhm ({hys / total:.2%}), code 4 rising at {vref / rising:.4f} V")

    output.write_text(build(variant, string, vref, script))


if __name__ == "__main__":
    main()
