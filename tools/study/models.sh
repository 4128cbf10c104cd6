# Sourced by the study's run.sh scripts: study_models FOLDER writes the corner sections, with sf
# and fs made from the tt section with the skewed fet files, and the restored res_xhigh_po model.
study_models() {
    local here root
    here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
    root="$(cd "$here/../.." && pwd)"
    : "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"
    sed "s|@PDK_ROOT@|$PDK_ROOT|g" "$here/corners.lib.in" > "$1/corners.lib"
    for corner in sf fs; do
        sed -n '/^\.lib tt$/,/^\.endl tt$/p' "$here/corners.lib.in" |
            sed "s|@PDK_ROOT@|$PDK_ROOT|g; s/^\.lib tt$/.lib $corner/; s/^\.endl tt$/.endl $corner/;
                 s/parameters_fet_tt/parameters_fet_$corner/; s|corners/tt|corners/$corner|g"
        echo
    done >> "$1/corners.lib"
    (cd "$root" && python3 tools/restore_tc.py -o "$1/res_xhigh_po_tc.spice")
}
