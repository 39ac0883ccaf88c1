#!/bin/sh
# Netlist one leaf schematic in batch (xschem/netlist.sh CELL OUTDIR writes OUTDIR/CELL.spice)
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
outdir=$2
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

# xschem can exit 1 without a netlist when HOME has no .xschem folder, as in CI
mkdir -p "${HOME:?HOME is not set}/.xschem" "$outdir"
rm -f "$outdir/$cell.spice"

# Undo in memory keeps runs started in the same second from clashing
xschem -n -s -q -x --rcfile "$rcfile" --tcl 'set undo_type memory' \
    -o "$outdir" -N "$cell.spice" "$schematic"

if [ ! -s "$outdir/$cell.spice" ]; then
    echo "$0: xschem wrote no $outdir/$cell.spice" >&2
    exit 1
fi
