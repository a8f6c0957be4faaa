#!/usr/bin/env bash
# KLayout DRC with the kit's deck: scripts/drc_klayout.sh CELL.gds [TOP] [REPORT.lyrdb]
# feol=1 beol=1 offgrid=1 (without feol/beol the deck checks nothing and reports 0), thr=2.
# KLayout exits 0 with violations: the verdict counts <item> elements in the report, and a guard
# requires the report to list the rule categories of the front end and back end, so that a deck
# that checked nothing cannot pass. A KLayout warning not in spec tool_benign fails it. Prints "DRC_KLAYOUT <top> = N"; exit 1 unless N is 0.
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
kit=$(tclsh "$here/tools/spec_get.tcl" kit)
gds=$(readlink -f "${1:?usage: drc_klayout.sh CELL.gds [TOP] [REPORT]}")
top=${2:-$(basename "$gds" .gds)}
rpt=${3:-${gds%.gds}.klayout.lyrdb}
rpt=$(readlink -f "$(dirname "$rpt")")/$(basename "$rpt")
[ -s "$gds" ] || { echo "drc_klayout: no GDS $gds" >&2; exit 1; }
deck=$PDK_ROOT/$kit/libs.tech/klayout/drc/${kit}_mr.drc
rm -f "$rpt"
set +e
log=$(klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$rpt" \
      -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 2>&1)
rc=$?
set -e
echo "$log" > "${rpt%.lyrdb}.log"
# issue 6: a KLayout warning not in spec tool_benign fails the check (TOOLWARN FILE:LINE: ...)
tclsh "$here/tools/toolwarn.tcl" klayout "${rpt%.lyrdb}.log" "${rpt%.lyrdb}.log" \
  || { echo "drc_klayout: KLayout warned (see TOOLWARN lines)" >&2; exit 1; }
[ "$rc" -eq 0 ] && [ -s "$rpt" ] || { echo "$log" | tail -20; echo "drc_klayout: klayout rc $rc, report $rpt" >&2; exit 1; }
# guard: categories of front end (difftap, poly, licon, nwell) and back end (li, ct, m1, via)
ncat=$(grep -c '<category>' "$rpt" || true)
for c in difftap poly licon nwell li ct m1 via m2; do
  grep -q "<name>'\?${c}\." "$rpt" || { echo "drc_klayout: report lists no '$c.' rules (deck checked nothing?)" >&2; exit 1; }
done
n=$(grep -c '<item>' "$rpt" || true)
echo "DRC_KLAYOUT $top = $n ($ncat rule categories)"
if [ "$n" -ne 0 ]; then
  $PYTHON_EXE - "$rpt" <<'PY'
import sys, re, collections
t = open(sys.argv[1]).read()
c = collections.Counter(re.findall(r"<item>.*?<category>'?([^<']+)'?</category>", t, re.S))
for k, v in sorted(c.items()): print("  %s: %d" % (k, v))
PY
  exit 1
fi
