#!/bin/sh
# Picture of one leaf schematic for the datasheet (xschem/export.sh CELL PNG)
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL PNG" >&2
    exit 2
fi
cell=$1
png=$2
here=$(cd "$(dirname "$0")" && pwd)
schematic=$here/$cell.sch
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc

if [ ! -f "$schematic" ]; then
    echo "$0: no schematic $schematic" >&2
    exit 2
fi
if ! command -v xschem >/dev/null 2>&1; then
    echo "$0: xschem not found" >&2
    exit 127
fi
magick=$(command -v magick || command -v convert) || {
    echo "$0: ImageMagick not found" >&2
    exit 127
}

mkdir -p "${HOME:?HOME is not set}/.xschem"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
svg=$work/$cell.svg
rm -f "$png"

# Without X, xschem leaves plain texts out of its bounding box, so the title
# and notes are added to the print area from the file, at a generous width.
print='
    lassign [xschem get bbox] x1 y1 x2 y2
    set file [open [xschem get schname]]
    set data [read $file]
    close $file
    foreach {- body x y size} [regexp -all -inline {\nT \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+)} $data] {
        set lines [split $body \n]
        set longest 0
        foreach line $lines {
            set longest [expr {max($longest, [string length $line])}]
        }
        set x1 [expr {min($x1, $x)}]
        set y1 [expr {min($y1, $y)}]
        set x2 [expr {max($x2, $x + 30 * $size * $longest)}]
        set y2 [expr {max($y2, $y + 60 * $size * [llength $lines])}]
    }
    set width 2400
    set height [expr {round($width * ($y2 - $y1) / ($x2 - $x1))}]
    xschem print svg $svg $width $height $x1 $y1 $x2 $y2
'
if ! xschem -q -x --rcfile "$rcfile" --tcl 'set undo_type memory; set dark_colorscheme 0' \
        --command "set svg {$svg}; $print" "$schematic" >"$work/xschem.log" 2>&1 \
        || [ ! -s "$svg" ]; then
    cat "$work/xschem.log" >&2
    echo "$0: xschem wrote no SVG for $cell" >&2
    exit 1
fi

# The kit's rppd symbol shows its resistance formula unevaluated in xschem
# 3.4.7, as a line longer than the schematic, so it is left out of the picture
sed -i '/>R=expr_eng(/d' "$svg"

# Lines are widened to about 1.5 px in the picture after scaling to 960 px
drawn=$("$magick" -font DejaVu-Sans "$svg" -trim -format %w info:)
stroke=$(awk -v drawn="$drawn" 'BEGIN { printf "%.2f", 1.5 * (drawn > 960 ? drawn / 960 : 1) }')
sed -i "s/stroke-width: [0-9.]*;/stroke-width: $stroke;/" "$svg"

"$magick" -font DejaVu-Sans "$svg" -background white -flatten -trim +repage \
    -resize '960x>' -bordercolor white -border 20 -depth 8 -colors 64 -strip "$png"
if [ ! -s "$png" ]; then
    echo "$0: no $png written" >&2
    exit 1
fi
