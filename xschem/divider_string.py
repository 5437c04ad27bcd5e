#!/usr/bin/env python3
import argparse
from pathlib import Path

# THRESHOLDS
VREF = 0.500          # V, the reference the taps are set for
FALL_CODE4 = 1.045    # V, falling threshold at trim code 4
TRIM_STEP = 0.014     # V a code
HYSTERESIS = 0.023    # V at code 4, from R_HYS alone
TEST_LOW = 1.55       # V, TLO trips here, well above the 1.40 V it must pass
TEST_HIGH = 0.88      # V, THI trips here, well below the 0.97 V it must pass

# RHIGH STRING
STRING_OHMS = 3.0e6
PIECE_OHMS = 19.5e3   # about one trim step
WIDTH = 1.0           # um
SHEET = 1360.0        # Ohm/sq at tt, 27 C
WIDTH_LOSS = 0.08     # um, model width reduction
HEADS = 160.0         # Ohm um, both contact heads together
GRID = 0.005          # um

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def piece_ohms(length):
    return SHEET * length / (WIDTH - WIDTH_LOSS) + HEADS / WIDTH


def piece_length(ohms):
    length = (ohms - HEADS / WIDTH) * (WIDTH - WIDTH_LOSS) / SHEET
    return round(length / GRID) * GRID


def tap_targets(vref):
    taps = {"thi": vref / TEST_HIGH}
    for code in range(8):
        taps[f"t{code}"] = vref / (FALL_CODE4 + (code - 4) * TRIM_STEP)
    taps["tlo"] = vref / TEST_LOW
    # R_HYS sets the code-4 rising threshold when the switch shorts it.
    code4 = vref / FALL_CODE4
    gain = (FALL_CODE4 + HYSTERESIS) / vref
    taps["bottom"] = (gain * code4 - 1) / (gain - 1)
    return taps


def segments(taps):
    nodes = ["VDD"] + list(taps) + ["VSS"]
    ratio = dict(taps, VDD=1.0, VSS=0.0)
    result = []
    for upper, lower in zip(nodes, nodes[1:]):
        ohms = (ratio[upper] - ratio[lower]) * STRING_OHMS
        count = max(1, round(ohms / PIECE_OHMS))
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
class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, number, net, y):
        self.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{number} lab={net}}}")

    def mos(self, kind, name, x, y, drain, gate, source, w, l, note, ng=1):
        finger = w / ng
        inner = (ng - 1) / 2
        area = finger * (0.34 + inner * 0.38)
        perimeter = 2 * (finger * (inner + 1) + 0.34 + inner * 0.38)
        body = "VSS" if kind == "n" else "VDD"
        self.lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}mos.sym}} {x} {y} 0 0 {{name={name} l={l:g}u w={w:g}u ng={ng} m=1 "
            f"model=sg13_lv_{kind}mos spiceprefix=X\n{MOS_FORMAT}\n"
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(top, x + 20, y - 30)
        self.label(gate, x - 20, y)
        self.label(bottom, x + 20, y + 30)
        self.label(body, x + 20, y)
        self.text(note, x + 40, y - 50, 0.15)

    def resistor(self, name, x, y, upper, lower, length, note):
        self.lines.append(
            f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name} w={WIDTH:g}e-6 l={length:.4g}e-6 "
            f"model=rhigh body=VSS spiceprefix=X b=0 m=1}}")
        self.label(upper, x, y - 30)
        self.label(lower, x, y + 30)
        self.text(note, x + 20, y - 10, 0.15)

    def wire_load(self, name, x, y, net, farads):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={farads} spiceprefix=X}}")
        self.label(net, x, y - 30)
        self.label("VSS", x, y + 30)


def inverter(sheet, name, x, y, source, out, note):
    sheet.mos("p", f"MP{name}", x, y, out, source, "VDD", 0.5, 0.13, note)
    sheet.mos("n", f"MN{name}", x, y + 100, out, source, "VSS", 0.3, 0.13, note)


def nor(sheet, name, x, y, inputs, out, note):
    stack = ["VDD"] + [f"{out}_stack{i}" for i in range(1, len(inputs))] + [out]
    for i, net in enumerate(inputs):
        sheet.mos("p", f"MP{name}_{i}", x, y + 80 * i, stack[i + 1], net, stack[i], 0.5, 0.13, note)
        sheet.mos("n", f"MN{name}_{i}", x + 160, y + 80 * i, out, net, "VSS", 0.3, 0.13, note)


def gate_pair(sheet, tap, select, x, y):
    sheet.mos("n", f"MN{tap}", x, y, tap, select, "TAP", 0.5, 0.5, "long L for low Vth at 0.95 V")
    sheet.mos("p", f"MP{tap}", x + 160, y, tap, f"{select}_b", "TAP", 0.5, 0.5, "pairs the NMOS below 0.5 V")


def build(string, vref):
    sheet = Sheet()
    sheet.text(f"Generated by xschem/divider_string.py for VREF = {vref:.4f} V. "
               "Edit the script and run it again, not this file.", -400, -500, 0.3)

    # PORTS
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "TRIM0"), ("ipin", "TRIM1"), ("ipin", "TRIM2"),
             ("ipin", "HYS"), ("ipin", "TEST_EN"), ("ipin", "TEST_SEL"), ("opin", "TAP")]
    for number, (kind, net) in enumerate(ports, 1):
        sheet.pin(kind, number, net, -400 + 30 * number)

    # STRING
    sheet.text("RHIGH STRING", 0, -200, 0.3)
    index = 0
    for upper, lower, count, length in string:
        nodes = [upper] + [f"{lower}_piece{i}" for i in range(1, count)] + [lower]
        what = "R_HYS" if lower == "VSS" else f"{upper} to {lower}"
        for i in range(count):
            x, y = 300 * (index // 24), 100 * (index % 24)
            index += 1
            sheet.resistor(f"R{index}", x, y, nodes[i], nodes[i + 1], length,
                           f"{what}, {count} x {piece_ohms(length) / 1e3:.2f}k")

    # HYSTERESIS SWITCH
    right = 300 * (index // 24 + 1)
    sheet.text("HYSTERESIS SWITCH", right, -200, 0.3)
    sheet.mos("n", "MHYS", right, 0, "bottom", "HYS", "VSS", 2, 0.13,
              "under 3k at slow, -40 C, 0.95 V", ng=2)

    # DECODER
    x0 = right + 400
    sheet.text("DECODER", x0, -200, 0.3)
    inputs = ["TRIM0", "TRIM1", "TRIM2", "TEST_EN", "TEST_SEL"]
    for i, net in enumerate(inputs):
        inverter(sheet, net, x0, 300 * i, net, f"{net.lower()}_b", "logic, static")
    selects = []
    for code in range(8):
        bits = [f"TRIM{b}" if not code >> b & 1 else f"trim{b}_b" for b in (2, 1, 0)]
        selects.append((f"t{code}", f"sel{code}", bits + ["TEST_EN"]))
    selects.append(("tlo", "sel_lo", ["test_en_b", "TEST_SEL"]))
    selects.append(("thi", "sel_hi", ["test_en_b", "test_sel_b"]))
    for i, (_, select, bits) in enumerate(selects):
        x, y = x0 + 400 + 700 * (i // 4), 500 * (i % 4)
        nor(sheet, select, x, y, bits, select, "logic, static")
        inverter(sheet, select, x + 400, y, select, f"{select}_b", "logic, static")

    # TAP MUX
    x1 = x0 + 400 + 700 * 3
    sheet.text("TAP MUX", x1, -200, 0.3)
    for i, (tap, select, _) in enumerate(selects):
        gate_pair(sheet, tap, select, x1, 200 * i)

    # WIRE LOADS
    x2 = x1 + 500
    sheet.text("WIRE LOADS", x2, -200, 0.3)
    for i, (tap, _, _) in enumerate(selects):
        sheet.wire_load(f"C{i + 1}", x2, 100 * i, tap, "4f")
    sheet.wire_load("C11", x2 + 100, 0, "TAP", "5f")
    sheet.wire_load("C12", x2 + 100, 100, "bottom", "3f")
    return HEADER + "\n".join(sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Types out the gvw_divider schematic from its tap ratios.")
    parser.add_argument("--vref", type=float, default=VREF, help="reference the taps are set for, V")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("gvw_divider.sch"))
    args = parser.parse_args()

    targets = tap_targets(args.vref)
    string = segments(targets)
    total, ratios, hys = achieved(string)

    print(f"string {total / 1e6:.4f} MOhm, {sum(c * l for _, _, c, l in string):.0f} um2 at {WIDTH:g} um wide, "
          f"{sum(c for _, _, c, _ in string)} pieces")
    print(f"{'segment':16}{'pieces':>7}{'length um':>11}{'tap':>6}{'target':>10}{'drawn':>10}{'trips at V':>12}")
    for upper, lower, count, length in string:
        line = f"{upper + ' to ' + lower:16}{count:7}{length:11.3f}"
        if lower in ratios and lower not in ("bottom", "VSS"):
            line += f"{lower:>6}{targets[lower]:10.5f}{ratios[lower]:10.5f}{args.vref / ratios[lower]:12.4f}"
        print(line)
    rising = (ratios["t4"] * total - hys) / (total - hys)
    print(f"R_HYS {hys / 1e3:.1f} kOhm ({hys / total:.2%}), code 4 rising at {args.vref / rising:.4f} V")

    args.output.write_text(build(string, args.vref))


if __name__ == "__main__":
    main()
