#!/bin/sh
# xschem batch netlister

set -eu

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: sh scripts/netlist.sh xschem/NAME.sch OUT.spice [PARAMS.tcl]" >&2
    exit 2
fi
schematic=$1
output=$2
params=${3:-design/params.tcl}
root=$(cd "$(dirname "$0")/.." && pwd)
layout=$root/design/layout.tcl
if [ -z "${PDK_ROOT:-}" ]; then
    echo "netlist.sh: PDK_ROOT is not set; point it at the folder that holds the sky130A kit" >&2
    exit 1
fi
: "${PDK:=sky130A}"
export PDK_ROOT PDK
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc

if [ ! -f "$schematic" ]; then
    echo "netlist.sh: no schematic $schematic" >&2
    exit 1
fi
if [ ! -f "$rcfile" ]; then
    echo "netlist.sh: no xschemrc at $rcfile" >&2
    exit 1
fi
if [ ! -f "$params" ]; then
    echo "netlist.sh: no parameter file $params" >&2
    exit 1
fi
if [ ! -f "$layout" ]; then
    echo "netlist.sh: no layout figures $layout" >&2
    exit 1
fi

# name the sources as seen from the project root
source_path=$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")
case $source_path in
    "$root"/*) source_path=${source_path#"$root"/} ;;
esac
params_full=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")
params_path=$params_full
case $params_path in
    "$root"/*) params_path=${params_path#"$root"/} ;;
esac
name=$(basename "$schematic" .sch)
# write cells as a plain .subckt and testbenches as a top-level deck
case $name in
    tb_*) top_is_subckt=0 ;;
    *) top_is_subckt=1 ;;
esac

# Give each testbench the parameter file's digest as a .param line, because signoff keeps
# those in the decks it runs and the worst-corner report matches a run to its predictions by it.
digest_line=
if [ $top_is_subckt -eq 0 ]; then
    digest_line=$(cd "$root" && "${PYTHON:-python3}" -m pixel_sizer.params "$params_full")
fi

# give xschem a private HOME, because it can exit 1 without a netlist where ~/.xschem is missing
mkdir -p "$root/build"
work=$(mktemp -d "$root/build/netlist.XXXXXX")
trap 'rm -rf "$work"' EXIT
trap 'exit 1' INT TERM
mkdir -p "$work/home/.xschem"

# refuse a unit count that the conveyor's schematic cannot hold
# Each unit is an instance of its own that is dropped above its count, so a
# larger count would netlist silently short of units.
if ! PARAMS_FILE=$params_full LAYOUT_FILE=$layout tclsh >"$work/counts.log" 2>&1 <<'EOF'
foreach file [list $env(PARAMS_FILE) $env(LAYOUT_FILE)] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "$file: $message"
        exit 1
    }
}
foreach bank {tail sink std cc} {
    if {![info exists cv_${bank}_n]} continue
    if {![info exists cv_${bank}_max]} {
        puts "$env(LAYOUT_FILE) does not set cv_${bank}_max"
        exit 1
    }
    set count [set cv_${bank}_n]
    set most [set cv_${bank}_max]
    if {![string is integer -strict $count] || $count < 1 || $count > $most} {
        puts "cv_${bank}_n = $count is not a count from 1 to the $most units that xschem/conveyor.sch holds (cv_${bank}_max)"
        exit 1
    }
}
EOF
then
    cat "$work/counts.log" >&2
    echo "netlist.sh: $params_path does not fit the schematic" >&2
    exit 1
fi

echo "netlist.sh: $source_path -> $output"
status=0
(
    cd "$root"
    HOME=$work/home XSCHEM_USER_LIBRARY_PATH=$root/xschem \
        xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl "set undo_type memory; set top_is_subckt $top_is_subckt; source {$params_full}" \
        -o "$work" -N raw.spice "$source_path"
) >"$work/xschem.log" 2>&1 || status=$?

# fail on a missing symbol, or on a tcleval() that xschem silently wrote as '?'
if [ $status -ne 0 ] || [ ! -s "$work/raw.spice" ] || grep -q 'IS MISSING' "$work/raw.spice" ||
    grep -q -E '(=|^)[?]([[:space:]]|$)' "$work/raw.spice"; then
    cat "$work/xschem.log" >&2
    echo "netlist.sh: no usable netlist of $source_path (xschem exit $status)" >&2
    exit 1
fi

# replace xschem's path lines with a header that names the generator
version=$(HOME=$work/home xschem -v 2>/dev/null | sed -n 's/^XSCHEM V//p' | head -n 1)
{
    echo "** $name: netlisted by xschem $version with scripts/netlist.sh from $source_path and $params_path"
    if [ -n "$digest_line" ]; then
        echo "$digest_line"
    fi
    grep -v -e '^\*\* sch_path:' -e '^\*\* sym_path:' "$work/raw.spice"
} >"$work/out.spice"

mkdir -p "$(dirname "$output")"
mv "$work/out.spice" "$output"
