#!/usr/bin/env bash
# ==========================================================================
# skew_probe.sh  su_xnx2_1 at skewed corners and 0.6 V
# ==========================================================================
# Runs the deck that signoff left for xnx_sweep at typ_1p20V_25C and 0.6 V again
# with the fs and ss model sections at -40 C and 25 C, and prints the errors.
# These corners are outside the specification, so a miss is reported and listed
# in signoff/pending, and the probe fails only when it cannot run.
set -euo pipefail

source_dir=build/signoff/sumcell/spec/xnx_sweep/typ_1p20V_25C_vdd_0.6
work=build/skew
[ -f "$source_dir/run.sp" ] || { echo "skew: no deck in $source_dir, run signoff first"; exit 2; }
rm -rf "$work" && mkdir -p "$work"
cp "$source_dir/cells.spice" "$work/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
echo "set num_threads=1" >> "$work/.spiceinit"

cases=()
for corner in fs ss; do
    for temp in -40 25; do
        name=${corner}_${temp}
        sed -e "s/ mos_tt$/ mos_$corner/" -e "s/^\.temp 25$/.temp $temp/" "$source_dir/run.sp" > "$work/$name.sp"
        grep -q " mos_$corner$" "$work/$name.sp" || { echo "skew: no model section to replace in run.sp"; exit 2; }
        grep -q "^\.temp $temp$" "$work/$name.sp" || { echo "skew: no .temp line to replace in run.sp"; exit 2; }
        cases+=("$name")
    done
done

cd "$work"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
printf '%s\n' "${cases[@]}" | xargs -P "$(nproc)" -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1'
missed=0
for name in "${cases[@]}"; do
    errors=$(sed -n 's/^errors = \([0-9]*\)$/\1/p' "$name.log")
    [ -n "$errors" ] || { echo "skew: $name gave no errors figure, see $work/$name.log"; exit 2; }
    echo "skew su_xnx2_1 $name 0.6 V: errors = $errors"
    [ "$errors" = 0 ] || missed=$((missed + 1))
done
echo "skew: $missed of ${#cases[@]} skewed cases miss (listed in signoff/pending as plan:weakness:xnx_skew)"
