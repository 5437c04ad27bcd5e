#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PDK=ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
WIDTH=${WIDTH:-1200}
OUT=$ROOT/doc/schematics

for tool in xschem rsvg-convert; do
  command -v "$tool" >/dev/null || { echo "render_schematics: $tool not found" >&2; exit 1; }
done
test -f "$XSCHEMRC" || { echo "render_schematics: no xschemrc at $XSCHEMRC" >&2; exit 1; }

mkdir -p "$OUT" "$HOME/.xschem"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# The SVG page takes the drawing's own aspect ratio, so a wide sheet does not
# end up as a thin strip in the middle of a 1000 x 700 page.
page_size() {
  awk '
    /^[CNT] / {
      if ($1 == "N") { xs[++n] = $2; ys[n] = $3; xs[++n] = $4; ys[n] = $5 }
      else {
        line = $0; sub(/^[CT] \{[^}]*\} /, "", line); split(line, f, " ")
        xs[++n] = f[1]; ys[n] = f[2]
      }
    }
    END {
      x1 = x2 = xs[1]; y1 = y2 = ys[1]
      for (i = 2; i <= n; i++) {
        if (xs[i] < x1) x1 = xs[i]; if (xs[i] > x2) x2 = xs[i]
        if (ys[i] < y1) y1 = ys[i]; if (ys[i] > y2) y2 = ys[i]
      }
      w = x2 - x1 + 300; h = y2 - y1 + 300
      height = int(2000 * h / w); if (height < 400) height = 400
      print 2000, height
    }' "$1"
}

status=0
for sch in "$ROOT"/xschem/gvw_*.sch; do
  cell=$(basename "$sch" .sch)
  svg=$work/$cell.svg
  png=$OUT/$cell.png
  rm -f "$png"
  read -r page_w page_h < <(page_size "$sch")

  (cd "$ROOT/xschem" && xschem -q -x --rcfile "$XSCHEMRC" \
     --tcl 'set undo_type memory; set dark_colorscheme 0' \
     --command "xschem zoom_full; xschem print svg $svg $page_w $page_h" \
     "$cell.sch" >"$work/$cell.log" 2>&1) || true

  if [ ! -s "$svg" ]; then
    echo "$cell: xschem wrote no SVG" >&2; status=1; continue
  fi
  if ! rsvg-convert -w "$WIDTH" -b white "$svg" -o "$png" || [ ! -s "$png" ]; then
    echo "$cell: rsvg-convert failed" >&2; rm -f "$png"; status=1; continue
  fi
  # Sixteen colours are plenty for a schematic and keep the file small.
  if ! python3 -c 'import sys; from PIL import Image
Image.open(sys.argv[1]).convert("P", palette=Image.Palette.ADAPTIVE, colors=16).save(sys.argv[1], optimize=True)' "$png"; then
    echo "$cell: palette conversion failed" >&2; status=1; continue
  fi
  echo "$cell: $png"
done
exit $status
