#!/usr/bin/env bash
# Prints corners, interface, bias nodes, CM loop, capacitor scaling, power-up, mismatch and pocket tables
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# MODELS
. "$here/../models.sh"
study_models "$work"
grep -q '^\.lib fs$' "$work/corners.lib"
export STUDY_MODELS="$work"

# NETLISTS
export IUNIT=0.76e-6 MB=2 NTAIL=20
read -r -a args < "$here/final.args"
python3 "$here/gen.py" out="$work/ifstage.sp" "${args[@]}"
python3 "$here/gen.py" out="$work/ifstage_lb.sp" loop=1 "${args[@]}"
python3 "$here/gen.py" out="$work/scale_lo.sp" "${args[@]}" cnnk=0.88
python3 "$here/gen.py" out="$work/scale_hi.sp" "${args[@]}" cnnk=1.32
python3 "$here/gen.py" out="$work/no_cross.sp" "${args[@]}" cnn=0

echo "## Corners"
CORNERS="tt ss ff sf fs" python3 "$here/bench.py" "$work/final" "$work/ifstage.sp" ac

echo; echo "## Interface"
CORNERS="tt ss ff sf fs" python3 "$here/nodes.py" "$work/final" interface

echo; echo "## Bias nodes and branch errors"
CORNERS="tt ss ff sf fs" python3 "$here/nodes.py" "$work/final"

echo; echo "## CM loop"
CORNERS="tt ss ff" python3 "$here/bench.py" "$work/final" "$work/ifstage.sp" loop "$work/ifstage_lb.sp"

# cnnk in final.args is 1.1, so 0.88 and 1.32 are 0.8 and 1.2 of the final capacitance
echo; echo "## Cross-coupled capacitors at 0.8 of their capacitance"
CORNERS="tt ss ff" python3 "$here/bench.py" "$work/scale_lo" "$work/scale_lo.sp" ac
echo; echo "## Cross-coupled capacitors at 1.2 of their capacitance"
CORNERS="tt ss ff" python3 "$here/bench.py" "$work/scale_hi" "$work/scale_hi.sp" ac

echo; echo "## Without the cross-coupled capacitors"
CORNERS="tt ss ff" python3 "$here/bench.py" "$work/no_cross" "$work/no_cross.sp" ac

echo; echo "## Supply ramp of 10 ns with the reference current"
CORNERS="tt ss ff" python3 "$here/bench.py" "$work/final" "$work/ifstage.sp" tran

echo; echo "## Mismatch, 30 samples, seed 20261220"
CORNERS="tt ss ff" python3 "$here/bench.py" "$work/final" "$work/ifstage.sp" mc

echo; echo "## Pocket term at ff_hot"
python3 "$here/pocket.py" "$work/final/ac_ff/log"

echo; echo "## Junction currents against drain currents"
python3 "$here/bodies.py" "$work/final" ss ff
