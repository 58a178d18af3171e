#!/usr/bin/env bash
# writes build/mag/CELL.mag from build/gds/CELL.gds; without Magic the GDS stands alone,
# which CI does not accept
set -u
cell=$1
gds=build/gds/$cell.gds
mag=build/mag/$cell.mag
mkdir -p build/mag
rm -f "$mag"

give_up() {
    echo "mag: $1; $gds stands alone as the layout" >&2
    [ -n "${CI:-}" ] && exit 1
    exit 0
}

command -v magic >/dev/null || give_up "magic is not on PATH"
[ -n "${PDK_ROOT:-}" ] || give_up "PDK_ROOT is not set"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$(dirname "$0")/magic.tcl" "$cell" "$gds" build/mag > "build/mag/$cell.log" 2>&1 < /dev/null
[ -s "$mag" ] || give_up "magic wrote no $mag (see build/mag/$cell.log)"
echo "mag: $mag"
