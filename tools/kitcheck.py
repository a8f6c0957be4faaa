"""Imported first by every Python script: refuses any kit but the spec's ("nokit"), via spec.tcl."""
import os, subprocess, sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def check():
    p = subprocess.run(["tclsh", os.path.join(REPO, "tools", "spec_get.tcl"), "kit"],
                       capture_output=True, text=True)
    if p.returncode != 0:
        sys.stdout.write(p.stdout + p.stderr)
        sys.exit(2)
    return p.stdout.strip()
