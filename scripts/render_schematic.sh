#!/bin/sh
set -e
cell=$1
out=$2
width=${3:-1200}
case $out in /*) ;; *) out=$PWD/$out ;; esac
top=$(cd "$(dirname "$0")/.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$HOME/.xschem"

# Without a window zoom_full leaves the drawing off centre, so the bounding box
# is printed explicitly.
cat > "$tmp/print.tcl" <<TCL
lassign [xschem get bbox] x1 y1 x2 y2
set x1 [expr {\$x1 - 40}]
set y1 [expr {\$y1 - 40}]
set x2 [expr {\$x2 + 40}]
set y2 [expr {\$y2 + 40}]
set height [expr {int($width * (\$y2 - \$y1) / (\$x2 - \$x1))}]
xschem print svg $tmp/$cell.svg $width \$height \$x1 \$y1 \$x2 \$y2
TCL

cd "$top/cells"
xschem -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl 'set undo_type memory; set dark_colorscheme 0' \
  --script "$tmp/print.tcl" "$cell.sch"
# xschem scales its lines with the zoom, which leaves them too faint at this size
sed -i 's/stroke-width: [0-9.]*/stroke-width: 1/' "$tmp/$cell.svg"
rsvg-convert -b white -w "$width" "$tmp/$cell.svg" -o "$out"
