#!/usr/bin/env bash
# Prints the corner, bias, mirror and mismatch tables of the body-biased stage
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# MODELS
. "$here/../models.sh"
study_models "$work"

STUDY_MODELS="$work" python3 -B "$here/report.py" "$work"
