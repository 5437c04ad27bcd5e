import sys

import pya

# LAYERS (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25      # datatypes of a metal's pin shape and its label


def um(value):
    return int(round(value * 1000))


class Block:
    """A top cell and the kit's device library, in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            sys.exit("the kit's SG13_dev library is not loaded: set KLAYOUT_PATH to the kit's libs.tech/klayout")

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def device(self, pcell, params, x, y, rotation=0, mirror=False):
        """Places one PCell, parameters given as the kit's strings ('2u'); returns its instance."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            sys.exit(f"the kit has no PCell {pcell}")
        transform = pya.Trans(rotation, mirror, um(x), um(y))
        return self.top.insert(pya.CellInstArray(cell.cell_index(), transform))

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))

    def path(self, name, points, width):
        """A wire through the points, square ends extended by half its width."""
        spine = [pya.Point(um(x), um(y)) for x, y in points]
        self.top.shapes(self.layer(name)).insert(pya.Path(spine, um(width), um(width / 2), um(width / 2)))

    def vias(self, bottom, top, x, y, columns=1, rows=1):
        """The kit's via stack from one metal to another, centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        cell = self.layout.create_cell("via_stack", "SG13_dev", params)
        centre = cell.bbox().center()
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x) - centre.x, um(y) - centre.y)))
        return cell.bbox().moved(um(x) - centre.x, um(y) - centre.y)

    def pin(self, name, metal, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label in the middle."""
        self.box(metal, x1, y1, x2, y2)
        self.top.shapes(self.layer(metal, PIN)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
        text = pya.Text(name, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.top.shapes(self.layer(metal, TEXT)).insert(text)

    def write(self, output):
        """Writes the GDS, with the PCells as plain cells under the top cell."""
        if not output:
            sys.exit("no output: run with -rd output=FILE")
        self.layout.write(output)
        print(f"wrote {output}: {self.top.bbox().width() / 1000:g} x {self.top.bbox().height() / 1000:g} um")
