#!/usr/bin/env bash
# ==========================================================================
# block_sim.sh  gate-level scan test of a block netlist
# ==========================================================================
set -euo pipefail

[ $# -ge 1 ] && [ $# -le 2 ] || { echo "block_sim: usage: block_sim.sh NETLIST [WORK]"; exit 2; }
netlist=$1
work=${2:-build/block_sim}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
root=$(cd "$(dirname "$0")/.." && pwd)

[ -s "$netlist" ] || { echo "block_sim: FAIL, no netlist $netlist"; exit 1; }
for model in "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v"; do
    [ -s "$model" ] || { echo "block_sim: FAIL, no kit model $model"; exit 1; }
done
command -v iverilog > /dev/null || { echo "block_sim: FAIL, no iverilog"; exit 1; }

# every library cell of the netlist needs its model
missing=""
for cell in $(grep -oE '^[[:space:]]*su_[A-Za-z0-9_]+[[:space:]]' "$netlist" | sort -u); do
    [ -s "$root/verilog/$cell.v" ] || missing="$missing verilog/$cell.v"
done
[ -z "$missing" ] || { echo "block_sim: FAIL, no library model$missing"; exit 1; }

# compile and run
mkdir -p "$work"
iverilog -g2012 -o "$work/block_tb.vvp" -s block_tb "$root/tests/block_tb.v" "$netlist" \
    "$root"/verilog/su_*.v "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v" 2> "$work/compile.txt" || {
    sed 's/^/  /' "$work/compile.txt"
    echo "block_sim: FAIL, $netlist does not compile"
    exit 1
}
status=0
vvp -n "$work/block_tb.vvp" > "$work/run.txt" 2>&1 || status=$?
sed 's/^/  /' "$work/run.txt"

# the pass line is the only pass
if [ "$status" -ne 0 ] || ! grep -q '^block_tb: pass, 512 vectors, 8 writes, 13 reads,' "$work/run.txt"; then
    echo "block_sim: FAIL, $netlist (vvp exit $status)"
    exit 1
fi
echo "block_sim: pass, $netlist"
