import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

DOC = Path(__file__).resolve().parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 800


def render(gds, output, width=WIDTH, background="#ffffff"):
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such file")
    view = lay.LayoutView()
    view.set_config("background-color", background)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise ValueError(f"{gds}: not a readable layout ({error})") from None
    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        raise ValueError(f"{gds}: no top cell with shapes")
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    box = cell.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(output), width, height, 0, 2, 0, box, False)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Renders each block's GDS to doc/layout_BLOCK.png with the kit's layer colours.")
    parser.add_argument("gds", nargs="+", help="layouts, for example build/gds/gvw_cmp.gds")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the PNG files (default doc/)")
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    parser.add_argument("--black", action="store_true", help="black background in place of white")
    args = parser.parse_args(argv)

    if not LAYER_PROPERTIES.is_file():
        print(f"note: {LAYER_PROPERTIES} not found, using KLayout's default colours", file=sys.stderr)
    for gds in args.gds:
        output = args.out / f"layout_{Path(gds).stem}.png"
        try:
            width, height = render(gds, output, args.width, "#000000" if args.black else "#ffffff")
        except (FileNotFoundError, ValueError) as error:
            print(f"plot_layout.py: {error}", file=sys.stderr)
            return 2
        print(f"wrote {output}: {width} x {height} px, {output.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
