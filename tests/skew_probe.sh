#!/usr/bin/env bash
# ==========================================================================
# skew_probe.sh  su_xnx2_1 at skewed corners and 0.6 V
# ==========================================================================
# Runs the deck that signoff left for xnx_sweep at typ_1p20V_25C and 0.6 V again
# with the fs and ss model sections at -40 C and 25 C, and prints the errors.
# These corners are outside the specification. A case that the sized cell
# clears is gated, so that a resize cannot lose it again; the other misses are
# reported and listed in signoff/pending. With --logs DIR the logs already in
# DIR are judged and nothing is simulated. With --source DIR the deck is taken
# from DIR, such as the run folder that signoff sim leaves.
set -euo pipefail

gated=(fs_25)
cases=(fs_-40 fs_25 ss_-40 ss_25)

if [ "${1:-}" = "--logs" ]; then
    [ -n "${2:-}" ] || { echo "skew: --logs needs a folder"; exit 2; }
    work=$2
else
    source_dir=build/signoff/sumcell/spec/xnx_sweep/typ_1p20V_25C_vdd_0.6
    if [ "${1:-}" = "--source" ]; then
        [ -n "${2:-}" ] || { echo "skew: --source needs a folder"; exit 2; }
        source_dir=$2
    fi
    work=build/skew
    [ -f "$source_dir/run.sp" ] || { echo "skew: no deck in $source_dir, run signoff first"; exit 2; }
    rm -rf "$work" && mkdir -p "$work"
    cp "$source_dir/cells.spice" "$work/"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
    echo "set num_threads=1" >> "$work/.spiceinit"

    for name in "${cases[@]}"; do
        corner=${name%_*}
        temp=${name#*_}
        sed -e "s/ mos_tt$/ mos_$corner/" -e "s/^\.temp 25$/.temp $temp/" "$source_dir/run.sp" > "$work/$name.sp"
        grep -q " mos_$corner$" "$work/$name.sp" || { echo "skew: no model section to replace in run.sp"; exit 2; }
        grep -q "^\.temp $temp$" "$work/$name.sp" || { echo "skew: no .temp line to replace in run.sp"; exit 2; }
    done

    (
        cd "$work"
        export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
        # nproc follows OMP_NUM_THREADS, which holds each ngspice run to one thread
        printf '%s\n' "${cases[@]}" | xargs -P "$(env -u OMP_NUM_THREADS nproc)" -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1'
    )
fi

# --------------------------------------------------------------------------
# Judge
# --------------------------------------------------------------------------
missed=0
lost=()
for name in "${cases[@]}"; do
    log=$work/$name.log
    [ -f "$log" ] || { echo "skew: no log $log"; exit 2; }
    errors=$(sed -n 's/^errors = \([0-9]*\)$/\1/p' "$log")
    [ "$(printf '%s\n' "$errors" | grep -c .)" = 1 ] || { echo "skew: $name gave no single errors figure, see $log"; exit 2; }
    echo "skew su_xnx2_1 $name 0.6 V: errors = $errors"
    [ "$errors" = 0 ] && continue
    missed=$((missed + 1))
    for gate in "${gated[@]}"; do
        [ "$gate" = "$name" ] && lost+=("$name")
    done
done
echo "skew: $missed of ${#cases[@]} skewed cases miss (listed in signoff/pending as plan:weakness:xnx_skew)"
if [ ${#lost[@]} -gt 0 ]; then
    echo "skew: gated case ${lost[*]} misses, which the sized cell clears"
    exit 1
fi
