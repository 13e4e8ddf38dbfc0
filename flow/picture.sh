#!/usr/bin/env bash
# Generates doc/sar_control_layout.png, the routed layout as the flow draws it
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
picture=$root/build/flow/reports/ihp-sg13g2/sar_control/base/final_routing.webp.png
[ -f "$picture" ] || { echo "no routed layout picture; run make flow first" >&2; exit 1; }
[ "$(stat -c %s "$picture")" -lt 400000 ] || { echo "$picture is 400 kB or more" >&2; exit 1; }
cp "$picture" "$root/doc/sar_control_layout.png"
