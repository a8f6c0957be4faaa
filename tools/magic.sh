#!/usr/bin/env bash
# Run a Magic Tcl script in batch, safely: Magic exits 0 when a script fails, so the script runs
# inside catch, and we demand the completion line. Usage: tools/magic.sh SCRIPT.tcl [ARGS...]
# ARGS reach the script as the Tcl list $::margs. Runs in the current directory.
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
script=$(cd "$(dirname "$1")" && pwd)/$(basename "$1"); shift
tclsh "$here/tools/spec_get.tcl" kit >/dev/null   # nokit check before any tool starts
kit=$(tclsh "$here/tools/spec_get.tcl" kit)
rc="$PDK_ROOT/$kit/libs.tech/magic/$kit.magicrc"
wrap=$(mktemp --suffix=.tcl)
trap 'rm -f "$wrap"' EXIT
{
  echo "set ::REPO {$here}"
  printf 'set ::margs [list'; for a in "$@"; do printf ' {%s}' "$a"; done; echo ']'
  cat <<TCL
if {[catch {source {$script}} err]} {
    puts stderr "MAGIC_FAIL: \$err"
    puts stderr \$::errorInfo
    exit 1
}
puts "MAGIC_DONE"
quit -noprompt
TCL
} > "$wrap"
out=$(magic -dnull -noconsole -rcfile "$rc" "$wrap" </dev/null 2>&1) || { echo "$out"; exit 1; }
echo "$out"
grep -q '^MAGIC_DONE' <<<"$out" || { echo "magic.sh: script did not complete: $script" >&2; exit 1; }
