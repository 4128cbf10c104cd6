#!/usr/bin/env bash
# Prints the device tables, the corners of every form, the search points and the mismatch tables
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"

out="$(mktemp -d)"
trap 'rm -rf "$out"' EXIT
mkdir -p "$out/net"

# ngspice can leave bsim4v5.out in its working folder, so it runs in the temporary one.
cd "$out"

# MODELS
. "$here/../models.sh"
study_models "$out"
export STUDY_MODELS="$out"

# DEVICE LIMITS
for c in "ss_hh -40" "ff_ll 85"; do
    set -- $c
    for len in 0.35 0.5 1; do
        sed "s/WELL/0.6/; s/CORNER/$1/; s/TEMP/$2/; s/LL/$len/; s/WW/1.5/g; s|@MODELS@|$out|" \
            "$here/devices/ro.sp.in" > "$out/ro_$1_$len.sp"
    done
    sed "s/CORNER/$1/; s/TEMP/$2/; s|TAG|$out/$1|g; s|@MODELS@|$out|" "$here/devices/tail.sp.in" > "$out/tail_$1.sp"
done
ls "$out"/ro_*.sp "$out"/tail_*.sp | xargs -P 2 -I{} sh -c 'ngspice -b {} > {}.log 2>&1'
echo "## pfet_01v8_lvt W 1.5 at 0.25 uA a um (diode reference), gm/ID and gm/gds against VSD, well at VDD"
for f in "$out"/ro_*.sp.log; do
    echo "$(basename "$f" .sp.log)"
    grep '^R' "$f" | awk '{printf "  vsd %.2f gm/id %.1f gm/gds %.1f\n", $3, $9, $11}'
done
echo "## PMOS tail headroom"
python3 "$here/devices/tail.py" "$out"

# FORMS
python3 "$here/gen.py" form=a npu=12 nrep=2 wa=2 lxl=4 lnl=185 out="$out/net/a2.sp"
python3 "$here/gen.py" form=a npu=12 nrep=2 wa=2 lxl=4 lnl=185 well=gate out="$out/net/a3.sp"
python3 "$here/gen.py" form=a npu=12 nrep=2 wa=2 lpu=0.5 lxl=2.8 lnl=130 out="$out/net/a4.sp"
python3 "$here/gen.py" form=b npu=12 nrep=2 wa=2 nnl=8 wnl=3 lnll=0.5 nbody=ct lxd=7 lnd=324 out="$out/net/b3.sp"
python3 "$here/gen.py" form=b npu=12 nrep=2 wa=2 lpu=0.5 nnl=8 wnl=3 lnll=0.5 nbody=ct lxd=7 lnd=324 out="$out/net/b2.sp"
python3 "$here/gen.py" form=b npu=12 nrep=2 wa=2 nnl=8 wnl=3 lnll=0.5 nbody=ct lxd=24 lnd=0 out="$out/net/b4.sp"
python3 "$here/gen.py" form=b npu=12 nrep=2 wa=2 nnl=1 wnl=2 lnll=0.9 nbody=0 nkind=nvt lxd=24 lnd=0 out="$out/net/bn1.sp"
python3 "$here/gen.py" form=b npu=12 nrep=2 wa=2 nnl=2 wnl=2 lnll=0.9 nbody=0 nkind=nvt ktap=0.6 lxd=24 lnd=0 out="$out/net/bk.sp"
python3 "$here/gen.py" form=b npu=18 nrep=2 wa=2 nnl=3 wnl=2 lnll=0.9 nbody=0 nkind=nvt lxd=16 lnd=0 out="$out/net/bn18.sp"
python3 "$here/gen.py" form=b npu=12 nrep=2 wa=2 nnl=8 wnl=3 lnll=0.5 nbody=ct lxd=24 lnd=0 ncc=1 out="$out/net/b5.sp"
python3 "$here/gen.py" form=b npu=16 nrep=2 wa=2 nnl=6 wnl=3 lnll=0.35 nbody=ct lxd=14 lnd=0 ncc=1 out="$out/net/b6.sp"
python3 "$here/gen.py" form=b npu=16 nrep=4 wa=2 nnl=6 wnl=3 lnll=0.35 nbody=ct lxd=14 lnd=0 ncc=1 out="$out/net/b6r4.sp"
python3 "$here/gen.py" form=b npu=20 nrep=2 wa=2 nnl=6 wnl=3 lnll=0.35 nbody=ct lxd=11 lnd=0 ncc=1 out="$out/net/b7.sp"
for form in a2 a3 a4 b2 b3 b4 bn1 bk bn18 b5 b6 b7; do
    echo "## $form"
    "$here/corner.sh" "$out/net/$form.sp" 0.8u "$out/$form"
done

echo "## b6r4 (replica of four units, branch 1.6 uA at tt)"
"$here/corner.sh" "$out/net/b6r4.sp" 1.6u "$out/b6r4"
echo "## b6 with a plain res_xhigh_po reference, branch scaled to the same ss current"
REF=xhigh "$here/corner.sh" "$out/net/b6.sp" 1.018u "$out/b6_xhigh"

# SEARCH POINTS
for len in 0.15 0.18 0.25; do
    python3 "$here/gen.py" form=b npu=12 nrep=2 wa=2 nnl=8 wnl=3 lnll=$len nbody=ct lxd=24 lnd=0 out="$out/net/bl$len.sp"
    echo "## lvt loads 8 x W 3 L $len"
    "$here/corner.sh" "$out/net/bl$len.sp" 0.8u "$out/bl$len" ss ff
done
python3 "$here/gen.py" form=b npu=12 lpu=1 nrep=2 wa=2 nnl=8 wnl=3 lnll=0.5 nbody=ct lxd=24 lnd=0 out="$out/net/bp1.sp"
echo "## PMOS L 1, lvt loads"
"$here/corner.sh" "$out/net/bp1.sp" 0.8u "$out/bp1" ss ff
python3 "$here/gen.py" form=b npu=16 nrep=2 wa=2 nnl=6 wnl=3 lnll=0.35 nbody=ct lxd=4.1 lnd=190 ncc=1 out="$out/net/b6c.sp"
echo "## b6 with a composite differential load"
"$here/corner.sh" "$out/net/b6c.sp" 0.8u "$out/b6c" ss ff
echo "## native-load sweep at ss_cold: PMOS units a side, branch at tt, coupling side um"
for point in "12 0.8u 8" "12 0.5u 8" "16 0.5u 8" "12 0.8u 6" "12 0.8u 10" "24 0.4u 8" "8 1.2u 8"; do
    set -- $point
    python3 "$here/gen.py" form=b npu=$1 nrep=2 wa=2 nnl=1 wnl=2 lnll=0.9 nbody=0 nkind=nvt ccw=$3 lxd=24 lnd=0 out="$out/net/sweep.sp"
    echo "$1 $2 $3: $("$here/corner.sh" "$out/net/sweep.sp" "$2" "$out/sweep" ss | sed -n 1p)"
done

# MISMATCH
for form in b6 bn1; do
    echo "## $form, 30 mismatch samples"
    "$here/mc.sh" "$out/net/$form.sp" 0.8u "$out/${form}_mc"
done
echo "## b6r4, 30 mismatch samples"
"$here/mc.sh" "$out/net/b6r4.sp" 1.6u "$out/b6r4_mc"
