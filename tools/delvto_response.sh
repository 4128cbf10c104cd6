#!/bin/bash
# Gate voltage moved by a 10 mV threshold draw (delvto) at the pairs' current, read from the kit's
# own subcircuits with delvto opened as a parameter in a scratch copy that is deleted afterwards.
set -euo pipefail
MODELS=$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
LIBRARY=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
WORK=$(mktemp -d)
trap 'rm -rf "$WORK"' EXIT

opened() {
    local device=$1
    local start end
    start=$(grep -n "^\.subckt  *sky130_fd_pr__${device} " "$MODELS" | cut -d: -f1)
    end=$(awk -v from="$start" 'NR > from && /^\.ends/ {print NR; exit}' "$MODELS")
    [ -n "$start" ] && [ -n "$end" ] || { echo "no subcircuit $device in $MODELS" >&2; exit 1; }
    sed -n "${start},${end}p" "$MODELS" |
        sed -e "s/^\.subckt  *sky130_fd_pr__${device}  *d g s b  *mult=1/.subckt opened_${device} d g s b mult=1 dv=0/" \
            -e 's/^+ delvto = {/+ delvto = {dv+/' > "$WORK/$device.spice"
    grep -q "dv+" "$WORK/$device.spice" || { echo "delvto not found in $device" >&2; exit 1; }
}

opened nfet_01v8_lvt
opened pfet_01v8_lvt
cat > "$WORK/deck.sp" <<DECK
delvto response
.lib $LIBRARY tt
.include $WORK/nfet_01v8_lvt.spice
.include $WORK/pfet_01v8_lvt.spice
.param shift=0

* NFET W 4 L 0.5 AND PFET W 4 L 0.35 AS DIODES AT 0.5 UA, BODY ON THE RAIL
In 0 gn 0.5u
Xn gn gn 0 0 opened_nfet_01v8_lvt l=0.5 w=4 dv={shift}
Vs s 0 0.6
Ip gp 0 0.5u
Xp gp gp s s opened_pfet_01v8_lvt l=0.35 w=4 dv={shift}

.control
op
let vn = v(gn)
let vp = v(gp)
alterparam shift=0.01
reset
op
let nfet_mv = (v(gn) - op1.vn) * 1e3
let pfet_mv = (v(gp) - op1.vp) * 1e3
echo "nfet_mv_per_10mv = \$&nfet_mv"
echo "pfet_mv_per_10mv = \$&pfet_mv"
.endc
.end
DECK
cd "$WORK"
ngspice -b deck.sp 2>&1 | grep "_per_10mv = "
