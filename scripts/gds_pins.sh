#!/usr/bin/env bash
# Pin shapes on drawing: every pin/label purpose shape of a GDS must lie on drawn geometry of its
# layer (the kit's pin_label_purposes_overlapping_drawing deck; pwell pins are not checked there,
# the kit labels pwell without a drawn pwell).  Usage: scripts/gds_pins.sh CELL.gds [TOP]
# Prints "GDS_PINS <top> = N" (flagged shapes) and exits 1 unless N is 0.
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
kit=$(tclsh "$here/tools/spec_get.tcl" kit)
gds=$(readlink -f "$1"); top=${2:-$(basename "$gds" .gds)}
[ -s "$gds" ] || { echo "gds_pins: no GDS $gds" >&2; exit 1; }
deck=$PDK_ROOT/$kit/libs.tech/klayout/drc/pin_label_purposes_overlapping_drawing.rb.drc
rpt=${gds%.gds}.pins.lyrdb
rm -f "$rpt"
set +e
log=$(klayout -b -r "$deck" -rd input="$gds" -rd top_cell_name="$top" -rd report="$rpt" -rd threads=1 2>&1)
rc=$?
set -e
[ -s "$rpt" ] || { echo "$log"; echo "gds_pins: no report (klayout rc $rc)" >&2; exit 1; }
# issue 6: a KLayout warning not in spec tool_benign fails the check
tclsh "$here/tools/toolwarn.tcl" klayout "gds_pins $(basename "$gds") klayout output" <<<"$log" \
  || { rm -f "$rpt"; echo "gds_pins: KLayout warned (see TOOLWARN lines)" >&2; exit 1; }
# guard: the deck must have looked at the pin layers (a summary line per layer)
nchk=$(grep -c 'pin/label\|----' <<<"$log" || true)
n=$(grep -c '<item>' "$rpt" || true)
echo "GDS_PINS $top = $n (klayout rc $rc, $nchk layer lines)"
[ "$nchk" -ge 10 ] || { echo "$log"; echo "gds_pins: deck summary missing" >&2; exit 1; }
[ "$n" -eq 0 ] && [ "$rc" -eq 0 ] || { echo "$log" | grep -v ' ---- '; exit 1; }
