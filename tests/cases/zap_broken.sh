#!/usr/bin/env bash
# zap deck with one pad broken
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# copy the deck and cells, then plant the bug
cp -r "$root/cells" "$root/benches" "$work/"
patch -s -d "$work" -p1 < "$root/tests/cases/zap_short_pad5.patch"

# run all eight zaps at tt, 27 C
mkdir "$work/run"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/run/"
echo "zap_broken: running the patched zap deck in $work"
(cd "$work/run" && PDK=ihp-sg13g2 ngspice -b ../benches/zap.sp > zap.log 2>&1) || true
grep -E "^(vbuf_pad[1-8]|zap_missing|vbuf_max|vbuf_spread_pct|clamp_jd_max) = " "$work/run/zap.log"
