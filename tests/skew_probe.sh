#!/usr/bin/env bash
# ==========================================================================
# skew_probe.sh  su_xnx2_1 and su_fa_1 at skewed corners and 0.6 V
# ==========================================================================
# Runs the decks that signoff left for xnx_sweep and fa_sweep at typ_1p20V_25C
# and 0.6 V again with the fs and ss model sections at -40 C and 25 C, and
# prints the errors. These corners are outside the specification. A case that
# the sized cell clears is gated, so that a resize cannot lose it again; the
# other misses are reported and listed in signoff/pending.
#
#   skew_probe.sh                      both cells, decks from the last signoff run
#   skew_probe.sh --cell CELL          one cell
#   skew_probe.sh --cell CELL --source DIR
#                                      one cell, its deck taken from DIR, such as
#                                      the run folder that signoff sim leaves
#   skew_probe.sh [--cell CELL] --logs DIR
#                                      judges the logs DIR/CELL/CASE.log, simulates nothing
set -euo pipefail

cells=(su_xnx2_1 su_fa_1)
declare -A bench=([su_xnx2_1]=xnx_sweep [su_fa_1]=fa_sweep)
cases=(fs_-40 fs_25 ss_-40 ss_25)
# the cases that the sized cells clear (design notes of each cell, section 4)
gated=(su_xnx2_1:fs_-40 su_xnx2_1:fs_25 su_xnx2_1:ss_25 su_fa_1:fs_25)

work=build/skew
source_dir=
logs=
while [ $# -gt 0 ]; do
    case $1 in
        --cell)
            [ -n "${2:-}" ] || { echo "skew: --cell needs a cell name"; exit 2; }
            [ -n "${bench[$2]:-}" ] || { echo "skew: no cell $2 in the probe"; exit 2; }
            cells=("$2"); shift 2 ;;
        --source)
            [ -n "${2:-}" ] || { echo "skew: --source needs a folder"; exit 2; }
            source_dir=$2; shift 2 ;;
        --logs)
            [ -n "${2:-}" ] || { echo "skew: --logs needs a folder"; exit 2; }
            logs=$2; shift 2 ;;
        *)
            echo "skew: unknown argument $1"; exit 2 ;;
    esac
done
if [ -n "$source_dir" ] && [ ${#cells[@]} != 1 ]; then
    echo "skew: --source needs --cell"; exit 2
fi

# --------------------------------------------------------------------------
# Simulate
# --------------------------------------------------------------------------
if [ -n "$logs" ]; then
    work=$logs
else
    rm -rf "$work" && mkdir -p "$work"
    for cell in "${cells[@]}"; do
        deck=${source_dir:-build/signoff/sumcell/spec/${bench[$cell]}/typ_1p20V_25C_vdd_0.6}
        [ -f "$deck/run.sp" ] || { echo "skew: no deck in $deck, run signoff first"; exit 2; }
        mkdir -p "$work/$cell"
        cp "$deck/cells.spice" "$work/$cell/"
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/$cell/"
        echo "set num_threads=1" >> "$work/$cell/.spiceinit"
        for name in "${cases[@]}"; do
            corner=${name%_*}
            temp=${name#*_}
            sed -e "s/ mos_tt$/ mos_$corner/" -e "s/^\.temp 25$/.temp $temp/" "$deck/run.sp" > "$work/$cell/$name.sp"
            grep -q " mos_$corner$" "$work/$cell/$name.sp" || { echo "skew: no model section to replace in $deck/run.sp"; exit 2; }
            grep -q "^\.temp $temp$" "$work/$cell/$name.sp" || { echo "skew: no .temp line to replace in $deck/run.sp"; exit 2; }
        done
    done
    (
        cd "$work"
        export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
        # nproc follows OMP_NUM_THREADS, which holds each ngspice run to one thread
        for cell in "${cells[@]}"; do
            printf "$cell/%s\n" "${cases[@]}"
        done | xargs -P "$(env -u OMP_NUM_THREADS nproc)" -I{} sh -c 'cd "$(dirname {})" && ngspice -b "$(basename {}).sp" > "$(basename {}).log" 2>&1'
    )
fi

# --------------------------------------------------------------------------
# Judge
# --------------------------------------------------------------------------
missed=0
total=0
lost=()
for cell in "${cells[@]}"; do
    for name in "${cases[@]}"; do
        log=$work/$cell/$name.log
        [ -f "$log" ] || { echo "skew: no log $log"; exit 2; }
        errors=$(sed -n 's/^errors = \([0-9]*\)$/\1/p' "$log")
        [ "$(printf '%s\n' "$errors" | grep -c .)" = 1 ] || { echo "skew: $cell $name gave no single errors figure, see $log"; exit 2; }
        echo "skew $cell $name 0.6 V: errors = $errors"
        total=$((total + 1))
        [ "$errors" = 0 ] && continue
        missed=$((missed + 1))
        for gate in "${gated[@]}"; do
            [ "$gate" = "$cell:$name" ] && lost+=("$cell $name")
        done
    done
done
echo "skew: $missed of $total skewed cases miss (the misses are listed in signoff/pending)"
if [ ${#lost[@]} -gt 0 ]; then
    for case in "${lost[@]}"; do
        echo "skew: gated case $case misses, which the sized cell clears"
    done
    exit 1
fi
