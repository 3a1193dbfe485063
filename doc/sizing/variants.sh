#!/usr/bin/env bash
# Rows of the sizing note's results table, from scratch copies of HEAD and of HEAD with each patch
# beside this script, or of the commit given alone.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
scratch=${SIZING_SCRATCH:-$root/build/sizing}
commit=$(git rev-parse --short "${1:-HEAD}")
command="doc/sizing/variants.sh at $commit"

for venv in .venv .venv-hdl21; do
    [ -e "$venv/ready" ] || { echo "variants: no $venv, which make venvs builds" >&2; exit 1; }
done

# SCRATCH COPIES
# The copies share the worktree's venvs. make must not remake them there, because its rule would
# replace the link with a fresh venv, so their ready files are marked old.
copy() {
    rm -rf "$1"
    mkdir -p "$1"
    git archive "$commit" | tar -x -C "$1"
    ln -s "$root/.venv" "$1/.venv"
    ln -s "$root/.venv-hdl21" "$1/.venv-hdl21"
}

build() {
    log=$1/views.log
    make -C "$1" --no-print-directory -o .venv/ready -o .venv-hdl21/ready views >"$log" 2>&1 || return 1
    log=$1/compare.log
    (cd "$1" && .venv/bin/python -m atchain.compare at_dffr_1 --corners typ_1p20V_25C slow_1p08V_125C \
        --out build/compare --command "$command") >"$log" 2>&1 || return 1
    log=$1/period.log
    (cd "$1" && .venv/bin/python -m atchain.period at_dffr_1 --corners typ_1p20V_25C slow_1p08V_125C \
        --out build/period --command "$command") >"$log" 2>&1
}

# ROWS
row() {
    awk -F '\t' -v name="$1" -v column="$3" '
        FNR > 2 { value[$1 " " $2] = $column " " $6 }
        END {
            split("typ_1p20V_25C clk_q_rise,typ_1p20V_25C clk_q_fall,slow_1p08V_125C clk_q_rise," \
                  "slow_1p08V_125C clk_q_fall,typ_1p20V_25C least_period,slow_1p08V_125C least_period," \
                  "typ_1p20V_25C reset_q,typ_1p20V_25C energy,typ_1p20V_25C clk_cap", wanted, ",")
            for (i = 1; i <= 9; i++) {
                if (!(wanted[i] in value)) { print "variants: no " wanted[i] > "/dev/stderr"; exit 1 }
                cells = cells " | " value[wanted[i]]
            }
            print "| " name cells " |"
        }' "$2/build/compare/at_dffr_1.tsv" "$2/build/period/at_dffr_1.tsv"
}

failed() {
    echo "| $1 | failed, $(basename "$log"): $(grep -v '^make' "$log" | tail -n 1) |"
    status=1
}

status=0
echo "$command"
echo "| Drawing | CLK to Q rise, typ | CLK to Q fall, typ | CLK to Q rise, slow | CLK to Q fall, slow |" \
     "Least period, typ | Least period, slow | RESET_B to Q, typ | Energy, typ | CLK capacitance, typ |"
echo "|---|---|---|---|---|---|---|---|---|---|"

folder=$scratch/$commit
copy "$folder"
if build "$folder"; then
    row "sg13g2_dfrbpq_1" "$folder" 4
    row "at_dffr_1 at $commit" "$folder" 3
else
    failed "at_dffr_1 at $commit"
fi

if [ $# -eq 0 ]; then
    for patch in "$folder"/doc/sizing/*.patch; do
        name=$(basename "$patch" .patch)
        variant=$scratch/$name
        copy "$variant"
        log=$variant/patch.log
        if patch -d "$variant" -p1 -s -N --no-backup-if-mismatch -i "$patch" >"$log" 2>&1 && build "$variant"; then
            row "$name" "$variant" 3
        else
            failed "$name"
        fi
    done
fi
exit $status
