"""GDS of a DRC-in-context array, assembled by KLayout from the cells' own GDS (not by Magic).

Usage: $PYTHON_EXE scripts/arrays_gds.py ARRAY.mag OUT.gds [CELL=GDS ...] [DIR ...]

The placements and orientations are read from the Magic array ARRAY.mag written by
scripts/arrays.tcl (its `use` / `transform` lines; magscale respected), so the GDS holds exactly
the layout that Magic's drc(full) judges. Each used cell is read from CELL=GDS if given, else
from the first DIR/<cell>.gds or DIR/<cell>/<cell>.gds, else from build/cells/<cell>/<cell>.gds,
and copied unchanged (as the block merge places build/cells/<cell>/<cell>.gds). The top cell holds
instances only: Magic's hierarchical writer adds patch shapes in an array's top cell, which would
hide abutment errors that the plain cell GDS shows in a block.
Prints "ARRAY_GDS <top> = <instances> instances (<cells>)"; exits 1 on any problem.
"""
import os
import re
import sys

import os
import sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import kitcheck  # noqa: E402
kitcheck.check()
import klayout.db as db

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def die(msg):
    sys.exit("arrays_gds: " + msg)


def parse_mag(path):
    with open(path) as f:
        t = f.read()
    m = re.search(r"^magscale (\d+) (\d+)", t, re.M)
    unit = 0.01 * (int(m.group(1)) / int(m.group(2)) if m else 1.0)  # um per internal unit
    uses = re.findall(r"^use (\S+)\s+(\S+)[^\n]*\n(?:timestamp[^\n]*\n)?transform ([^\n]*)\n", t, re.M)
    if not uses:
        die("no cell uses in %s" % path)
    for k in ("array",):
        if re.search(r"^%s " % k, t, re.M):
            die("%s has arrayed uses (not supported)" % path)
    return unit, [(c, n, [int(v) for v in tr.split()]) for c, n, tr in uses]


def trans_of(tr, unit):
    a, b, c, d, e, f = tr
    for rot in range(4):
        for mir in (False, True):
            t = db.Trans(rot, mir, 0, 0)
            p, q = t * db.Point(1, 0), t * db.Point(0, 1)
            if (p.x, p.y, q.x, q.y) == (a, d, b, e):
                return db.DCplxTrans(1.0, rot * 90.0, mir, c * unit, f * unit)
    die("transform %s is not a Manhattan orientation" % tr)


def main(argv):
    if len(argv) < 2:
        die("usage: arrays_gds.py ARRAY.mag OUT.gds [CELL=GDS ...] [DIR ...]")
    mag, out = argv[0], argv[1]
    over, dirs = {}, []
    for a in argv[2:]:
        if "=" in a:
            k, v = a.split("=", 1)
            over[k] = v
        else:
            dirs.append(a)
    unit, uses = parse_mag(mag)
    top_name = os.path.splitext(os.path.basename(mag))[0]

    def gds_of(cell):
        if cell in over:
            return over[cell]
        for d in dirs + [os.path.join(REPO, "build", "cells")]:
            for p in (os.path.join(d, cell + ".gds"), os.path.join(d, cell, cell + ".gds")):
                if os.path.isfile(p):
                    return p
        die("no GDS for cell %s (run make gds)" % cell)

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    cells = {}
    for cname in sorted({u[0] for u in uses}):
        path = gds_of(cname)
        src = db.Layout()
        src.read(path)
        tops = [c for c in src.top_cells()]
        named = src.cell(cname)
        if named is None or len(tops) != 1 or tops[0].cell_index() != named.cell_index():
            die("%s: expected one top cell named %s, found %s" % (path, cname, [c.name for c in tops]))
        if abs(src.dbu - ly.dbu) > 1e-12:
            die("%s: dbu %g, expected %g" % (path, src.dbu, ly.dbu))
        if named.bbox().empty():
            die("%s: cell %s is empty" % (path, cname))
        tgt = ly.create_cell(cname)
        tgt.copy_tree(named)
        cells[cname] = (tgt, path)
    for cname, iname, tr in uses:
        top.insert(db.DCellInstArray(cells[cname][0].cell_index(), trans_of(tr, unit)))
    tmp = out + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, out)
    # read back: one top, no shapes of its own, one instance per use
    chk = db.Layout()
    chk.read(out)
    t = chk.cell(top_name)
    own = sum(t.shapes(li).size() for li in chk.layer_indexes())
    if len(chk.top_cells()) != 1 or t is None or own != 0 or t.child_instances() != len(uses):
        die("read-back of %s: tops %d, own shapes %d, instances %d (expected %d)" % (
            out, len(chk.top_cells()), own, t.child_instances() if t else -1, len(uses)))
    print("ARRAY_GDS %s = %d instances (%s)" % (top_name, len(uses),
          " ".join("%s:%s" % (c, os.path.relpath(p, REPO)) for c, (_, p) in sorted(cells.items()))))


if __name__ == "__main__":
    main(sys.argv[1:])
