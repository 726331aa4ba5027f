#!/usr/bin/env bash
# Cost of an 11-point .dc sweep and of the 397-point ramp on a pad deck of the build, kit settings.
# Usage: scripts/sweep_cost.sh BUILD_DIR (after pad-tables build wrote BUILD_DIR/runs)
set -euo pipefail
build=${1:-build}
deck=$(ls "$build"/runs/*/deck.sp | head -n 1)
work=$(mktemp -d)
cp "$(dirname "$deck")/.spiceinit" "$work/"
head=$(sed -n '/^\.control/q;p' "$deck" | sed "s|\.\./\.\./netlist|$(cd "$build" && pwd)/netlist|")

# 11 points of .dc from 0 to VDDIO in the driving-low state
{
    echo "$head" | sed 's/^vramp ramp 0 .*/vramp ramp 0 0/; s/^bpad .*/bpad padx 0 v = v(sweep)/'
    echo "vsweep sweep 0 0"
    echo ".control"
    echo "alter voe_n dc = 0"
    echo "op"
    echo "rusage totiter"
    echo "dc vsweep 0 3.3 0.33"
    echo "rusage time totiter"
    echo "rusage all"
    echo ".endc"
    echo ".end"
} > "$work/dc.sp"

# The deck's own 397-point ramp from -VDDIO to 2 VDDIO, driving low
{
    echo "$head"
    echo ".control"
    grep -m 1 '^alter vpad_base ' "$deck"
    grep -m 1 '^alter vpad_span ' "$deck"
    echo "alter voe_n dc = 0"
    echo "op"
    echo "rusage totiter"
    sed -n 's/^tran /tran /p' "$deck" | head -n 1
    echo "rusage time totiter"
    echo ".endc"
    echo ".end"
} > "$work/ramp.sp"

for name in dc ramp; do
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
    echo "$name: $(grep -E 'Total (analysis time|iterations)' "$work/$name.log" | tr -s ' ' | paste -sd ' ')"
done
echo "load: $(grep -E '^(Netlist loading|Subckt and Param expansion|Netlist parsing) time' "$work/dc.log" | tr -s ' ' | paste -sd ' ')"
