#!/usr/bin/env bash
#======================================================================
# netlist.sh    CDL netlists of the cell schematics for LVS
#======================================================================
set -euo pipefail
shopt -s nullglob

cells_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
out_dir=$(dirname "$cells_dir")/build/cdl

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

#----------------------------------------------------------------------
# Tools and kit
#----------------------------------------------------------------------

command -v xschem >/dev/null 2>&1 || fail "xschem is not on PATH"
[ -f "$rcfile" ] || fail "kit xschemrc not found at $rcfile"

# xschem writes recent_files and more under HOME/.xschem, and some
# runs exit 1 with no netlist when that folder is missing.
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
mkdir -p "$scratch/home/.xschem" "$scratch/out" "$out_dir"

# lvs_netlist selects the symbols' lvs_format lines (M devices, no X
# prefix) and, with top_is_subckt, wraps the cell in .SUBCKT/.ENDS with
# the port order of the cell's own symbol.
settings='set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; set uppercase_subckt 1'

#----------------------------------------------------------------------
# Cells
#----------------------------------------------------------------------

exported=0
for schematic in "$cells_dir"/*/*.sch; do
    cell=$(basename "$schematic" .sch)
    if [ ! -f "${schematic%.sch}.sym" ]; then
        echo "netlist.sh: $cell skipped, no ${cell}.sym beside the schematic" >&2
        continue
    fi

    log=$scratch/$cell.log
    netlist=$scratch/out/$cell.cdl
    rm -f "$out_dir/$cell.cdl"

    # xschem run
    if ! (cd "$scratch" && HOME=$scratch/home xschem -n -s -q -x -r \
            --rcfile "$rcfile" --tcl "$settings" \
            -o "$scratch/out" -N "$cell.cdl" "$schematic") \
            </dev/null >"$log" 2>&1; then
        cat "$log" >&2
        fail "xschem failed on $schematic"
    fi

    # output checks
    if [ ! -s "$netlist" ]; then
        cat "$log" >&2
        fail "xschem wrote no netlist for $cell"
    fi
    if ! grep -Eq "^\.SUBCKT $cell( |\$)" "$netlist"; then
        cat "$log" >&2
        fail "no .SUBCKT $cell line in the netlist of $schematic"
    fi
    if grep -q "IS MISSING" "$netlist"; then
        grep "IS MISSING" "$netlist" >&2
        fail "$cell uses symbols that xschem could not find"
    fi

    mv "$netlist" "$out_dir/$cell.cdl"
    echo "netlist.sh: wrote $out_dir/$cell.cdl"
    exported=$((exported + 1))
done

[ "$exported" -gt 0 ] || fail "no schematic with a matching symbol under $cells_dir/*/"
