#!/usr/bin/env bash
# Run a Magic Tcl script in batch, safely: Magic exits 0 when a script fails, so the script runs
# inside catch, and we demand the completion line. Usage: tools/magic.sh SCRIPT.tcl [ARGS...]
# ARGS reach the script as the Tcl list $::margs. Runs in the current directory.
# Every warning Magic prints fails the run (issue 6), unless spec `tool_benign` lists it
# (tools/toolwarn.tcl names each: "TOOLWARN FILE:LINE: magic: ..."; LINE counts the output lines).
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
script=$(cd "$(dirname "$1")" && pwd)/$(basename "$1"); shift
tclsh "$here/tools/spec_get.tcl" kit >/dev/null   # nokit check before any tool starts
kit=$(tclsh "$here/tools/spec_get.tcl" kit)
rc="$PDK_ROOT/$kit/libs.tech/magic/$kit.magicrc"
wrap=$(mktemp --suffix=.tcl)
trap 'rm -f "$wrap"' EXIT
# Magic 8.3 under Tcl 8.6 warns at start-up when the open-file soft limit is above 1024 (Tcl's
# select() cannot watch higher descriptors): keep the soft limit there (a batch run opens a few files).
ulimit -S -n 1024 2>/dev/null || true
{
  echo "set ::REPO {$here}"
  printf 'set ::margs [list'; for a in "$@"; do printf ' {%s}' "$a"; done; echo ']'
  # File locking stays ON (Magic's default). Magic 8.3.629 under `locking disable` reads an
  # uninitialised is_locked in dbReadOpen (PaLockZOpen sets it only when locking is on), so with
  # address-space randomisation a cell load sometimes warns "cell <c> from file ... is not
  # writeable": 4 of 20 runs of 12_damage_drc's make_damage.tcl did, 0 of 20 with locking on and
  # 0 of 12 under `setarch -R`. With locking on, two Magic runs reading one .mag at once make the
  # second warn "already locked": a real clash that the warning scan then reports (none of our
  # flows runs two Magic on the same .mag files at once).
  cat <<TCL
# an output is renamed into place by this wrapper only after Magic's text passed the warning scan:
# scripts write a temporary file and call magic_commit TMP FINAL (issue 6)
set ::MAGIC_COMMITS {}
proc magic_commit {tmp final} { lappend ::MAGIC_COMMITS [list [file normalize \$tmp] [file normalize \$final]] }
if {[catch {source {$script}} err]} {
    puts stderr "MAGIC_FAIL: \$err"
    puts stderr \$::errorInfo
    foreach c \$::MAGIC_COMMITS { file delete -force [lindex \$c 0] }
    exit 1
}
foreach c \$::MAGIC_COMMITS { puts "MAGIC_COMMIT [lindex \$c 0] [lindex \$c 1]" }
puts "MAGIC_DONE"
quit -noprompt
TCL
} > "$wrap"
out=$(magic -dnull -noconsole -rcfile "$rc" "$wrap" </dev/null 2>&1) || { echo "$out"; exit 1; }
echo "$out"
commits=$(grep '^MAGIC_COMMIT ' <<<"$out" || true)
drop() { while read -r _ tmp final; do [ -n "$tmp" ] && rm -f "$tmp" && { rmdir "$(dirname "$tmp")" 2>/dev/null || true; }; done <<<"$commits"; }
grep -q '^MAGIC_DONE' <<<"$out" || { drop; echo "magic.sh: script did not complete: $script" >&2; exit 1; }
tclsh "$here/tools/toolwarn.tcl" magic "magic $(basename "$script") output" <<<"$out" >&2 \
  || { drop; echo "magic.sh: Magic warned while running $script (see TOOLWARN lines); no output renamed into place" >&2; exit 1; }
while read -r _ tmp final; do
  [ -n "$tmp" ] || continue
  mv -f "$tmp" "$final"
  rmdir "$(dirname "$tmp")" 2>/dev/null || true   # a generator's own temporary folder, once empty
done <<<"$commits"
