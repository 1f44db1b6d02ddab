#!/usr/bin/env bash
# zap deck with one pad broken
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# copy the deck and cells, then plant the bug
cp -r "$root/cells" "$root/benches" "$work/"
patch -s -d "$work" -p1 < "$root/tests/cases/zap_short_pad5.patch"

# cut the copy down to what the check needs: the broken pad 5 and its good
# neighbour, pad 6, in the deck's own 300 ns windows (shorter ones would
# leave the tester's current above the quarter of its peak at which the
# deck counts a zap as settled), pad 5 stopping at 150 ns; the count of
# missing figures covers the two pads run
deck="$work/benches/zap.sp"
sed -i -E 's/^let k = 1$/let k = 5/; s/^while k <= 8$/while k <= 6/;
           s/^let k = 0$/let k = 4/; s/^while k < 8$/while k < 6/' "$deck"
for line in 'tran 0.2n 300n 0 10n uic' 'tran 0.2n 150n 0 10n uic' 'if tend > 299.9e-9' \
            'let k = 5' 'while k <= 6' 'let k = 4' 'while k < 6'; do
  test "$(grep -cxF -e "$line" <(sed -E 's/^ +//' "$deck"))" = 1 \
    || { echo "zap_broken: the copy has no single line '$line'"; exit 1; }
done
if grep -qE 'k <= 8|k < 8' "$deck"; then
  echo "zap_broken: the copy still runs eight pads"; exit 1
fi
echo "zap_broken: pads 5 and 6, 300 ns each, pad 5 stopping at 150 ns"

# run both zaps at tt, 27 C
mkdir "$work/run"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/run/"
echo "zap_broken: running the patched zap deck in $work"
(cd "$work/run" && PDK=ihp-sg13g2 ngspice -b ../benches/zap.sp > zap.log 2>&1) || true
grep -E "^(vbuf_pad[1-8]|zap_missing|vbuf_max|vbuf_spread_pct|clamp_jd_max) = " "$work/run/zap.log"
