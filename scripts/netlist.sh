#!/usr/bin/env bash
# Schematic netlist
set -eu

fail() {
    echo "netlist: $*" >&2
    exit 1
}

if [ $# -ne 2 ]; then
    echo "usage: $0 SCH OUTDIR" >&2
    exit 2
fi
schematic=$1
out_dir=$2

# Check inputs
[ -f "$schematic" ] || fail "schematic $schematic not found"
case $schematic in
    *.sch) ;;
    *) fail "$schematic is not an xschem schematic (.sch)" ;;
esac
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
export PDK=ihp-sg13g2
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "kit xschemrc $rcfile not found"
command -v xschem >/dev/null || fail "xschem is not on PATH"

cell=$(basename "$schematic" .sch)
folder=$(cd "$(dirname "$schematic")" && pwd)
schematic=$folder/$cell.sch
mkdir -p "$out_dir"
out_dir=$(cd "$out_dir" && pwd)

# Let the hand-drawn schematics place the cells that scirect.schematic writes.
# Only xschem/ looks in build/xschem, so that a schematic elsewhere never
# picks up a generated symbol that it does not ship with.
root=$(cd "$(dirname "$0")/.." && pwd)
library=$folder
if [ "$folder" = "$root/xschem" ]; then
    library=$folder:$root/build/xschem
fi

netlist=$out_dir/$cell.spice
rm -f "$netlist"

# Give each run its own HOME and output folder.
# xschem crashes without HOME and rewrites ~/.xschem/recent_files on every
# load, so parallel runs must not share one.
work=$(mktemp -d "$out_dir/.netlist-$cell.XXXXXX")
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/home/.xschem"

# Write the netlist
echo "netlist: $schematic -> $netlist"
status=0
(
    cd "$work"
    env HOME="$work/home" PWD="$work" xschem -n -s -q -x \
        --rcfile "$rcfile" \
        --tcl "set undo_type memory; set top_is_subckt 1; set spiceprefix 1; set lvs_netlist 0; append XSCHEM_LIBRARY_PATH :$library" \
        -l "$work/xschem.log" -o "$work" "$schematic" </dev/null >"$work/xschem.out" 2>&1
) || status=$?

# Check the result
if [ "$status" -ne 0 ]; then
    cat "$work/xschem.out" "$work/xschem.log" 2>/dev/null |
        grep -v -e '^Using run time directory' -e '^Sourcing .* init file' >&2 || true
    fail "xschem failed on $schematic with status $status"
fi
spice=$work/$cell.spice
[ -s "$spice" ] || fail "xschem wrote no netlist for $schematic"
grep -q "^\.subckt $cell\( \|$\)" "$spice" || fail "netlist of $schematic has no '.subckt $cell' line"
grep -q '^\.ends' "$spice" || fail "netlist of $schematic has no '.ends' line"
grep -q '^[A-Za-z]' "$spice" || fail "netlist of $schematic has no devices"
if grep -q 'IS MISSING' "$spice"; then
    grep 'IS MISSING' "$spice" >&2
    fail "netlist of $schematic names a symbol that xschem did not find"
fi

mv -f "$spice" "$netlist"
echo "netlist: $cell done"
