#!/usr/bin/env bash
# powered zap deck with the slice 1 clamp gate held at its VDD, pad 1 only,
# in a short window
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# copy the deck and cells, then hold the gate high: slice 1 becomes a copy
# of io_slice whose 32 clamp fingers have their gates on VDD
cp -r "$root/cells" "$root/benches" "$work/"
sed -n '/^\.subckt io_slice /,/^\.ends/p' "$root/cells/io_slice.spice" \
  | sed -E 's/^\.subckt io_slice /.subckt io_slice_on /; s/^\.ends.*/.ends io_slice_on/;
            s/^(XMC[0-9]+ VDD) gate (VSS VSS sg13_hv_nmos)/\1 VDD \2/' > "$work/on.spice"
echo "held fingers: $(grep -cE '^XMC[0-9]+ VDD VDD VSS VSS sg13_hv_nmos' "$work/on.spice")"
cat "$work/on.spice" >> "$work/cells/io_slice.spice"
sed -i -E 's/^(XS1 .* NGATE1) io_slice$/\1 io_slice_on/' "$work/cells/lisca_bank.spice"
echo "slices held: $(grep -cE '^XS1 .* io_slice_on$' "$work/cells/lisca_bank.spice")"

# pad 1 alone, 2 us of settling and 2 us after the zap: the held clamp
# draws its current from the start, so a short window shows it
sed -i -E 's/^foreach pad 1 8$/foreach pad 1/' "$work/benches/zap_powered_measure.spice"
sed -i -E 's/^\.param tsettle=12u$/.param tsettle=2u/; s/^\.param tstop=\{tzap\+6u\}$/.param tstop={tzap+2u}/' \
  "$work/benches/zap_powered.sp"
echo "pads run: $(grep -cE '^foreach pad 1$' "$work/benches/zap_powered_measure.spice")"
echo "short window: $(grep -cE '^\.param (tsettle=2u|tstop=\{tzap\+2u\})$' "$work/benches/zap_powered.sp")"

# run the zap at tt, 27 C
mkdir "$work/run"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/run/"
echo "powered_clamp_on: running the changed powered zap deck in $work"
(cd "$work/run" && PDK=ihp-sg13g2 ngspice -b ../benches/zap_powered.sp > zap_powered.log 2>&1) || true
grep -E "^(vbuf_powered|isup_after_ua|powered_settle_mv|powered_checks)(_pad[18])? = " \
  "$work/run/zap_powered.log"
