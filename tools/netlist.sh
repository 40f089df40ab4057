#!/bin/sh
# Netlist one xschem leaf cell: tools/netlist.sh cells/ota.sch build/ota.spice
set -eu
sch=$1
out=$2
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "netlist: no xschemrc at $rc" >&2; exit 1; }
command -v xschem >/dev/null || { echo "netlist: xschem not found" >&2; exit 1; }

# xschem wants a writable ~/.xschem; CI runs with an empty HOME
home=$(mktemp -d)
mkdir -p "$home/.xschem"
dir=$(dirname "$out")
mkdir -p "$dir"
rm -f "$out"
HOME=$home PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory' \
    --rcfile "$rc" -o "$dir" -N "$(basename "$out")" "$sch" >"$out.log" 2>&1 || true
rm -rf "$home"

# xschem comments out the top level's .subckt and .ends lines; restore them and drop .end
sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' "$out"
if [ ! -s "$out" ] || ! grep -q '^\.subckt ' "$out"; then
    echo "netlist: xschem wrote no subcircuit for $sch (see $out.log)" >&2
    exit 1
fi
