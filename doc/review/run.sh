#!/usr/bin/env bash
# runs the column read check at the points of the second review; needs PDK_ROOT
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
point() {
    local process=$1 vdd=$2 temp=$3 sn1=$4 sn0=$5 ones=$6 selected=$7
    {
        echo "column read $*"
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process"
        echo ".param vdd=$vdd sn1=$sn1 sn0=$sn0 ones=$ones selected=$selected"
        echo ".temp $temp"
        tail -n +2 "$here/column_read.sp"
    } > "$work/run.sp"
    printf '%s %s V %s C, ones %s, selected %s V: ' "$process" "$vdd" "$temp" "$ones" "$selected"
    (cd "$work" && ngspice -b run.sp 2>&1 | awk '/^rbl_/ {printf "%s = %.3f V  ", $1, $3} END {print ""}')
}
point tt 1.2 27 1.55 0.3 8 1.55
point tt 1.2 27 1.55 0.3 4 1.55
point ss 1.08 -40 1.45 0.3 8 1.45
point ff 1.32 85 1.65 0.3 8 1.65
point tt 1.2 27 1.55 0.3 1 0.3
point ff 1.32 85 1.65 0.3 1 0.3
point ff 1.32 85 1.65 0.2 1 0.2
rm -rf "$work"
