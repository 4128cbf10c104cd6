#!/usr/bin/env bash
# usage: mc.sh stage.sp branch-current work-folder [tt ss ff]
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
models="${STUDY_MODELS:?STUDY_MODELS must hold corners.lib and res_xhigh_po_tc.spice}"
stage="$(realpath "$1")"; iref="$2"; work="$3"; shift 3
corners="${*:-tt ss ff}"
mkdir -p "$work"
for c in $corners; do
    case $c in
        tt) lib=tt_mm; temp=27; scale=1 ;;
        ss) lib=ss_hh_mm; temp=-40; scale=0.7237 ;;
        ff) lib=ff_ll_mm; temp=85; scale=1.2403 ;;
    esac
    sed "s|CORNER|$lib|; s|TEMP|$temp|; s|SCALE|$scale|; s|IREF|$iref|; s|@STAGE@|$stage|; s|@MODELS@|$models|" \
        "$here/mc.sp.in" > "$work/mc_$c.sp"
done
printf '%s\n' $corners | xargs -P 2 -I{} sh -c "ngspice -b '$work/mc_{}.sp' > '$work/mc_{}.log' 2>&1"
python3 "$here/mcshow.py" "$work" $corners
