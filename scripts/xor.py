# XOR of our cells against every cell of the kit's standard-cell GDS (issue: "no kit cell copied").
#
# Layers compared (sky130 GDS layer/datatype): diff 65/20, tap 65/44, poly 66/20, li1 67/20,
# met1 68/20. Each of our cells is compared with EVERY cell of the kit GDS, after aligning the two
# cells at a common lower-left corner, in two ways:
#   A  "bbox":  lower-left of each cell's full bounding box (all layers)
#   B  "layers": lower-left of the bounding box of the five compared layers only
# and for each of four orientations of our cell: r0, mx (mirror in X: y -> -y), my (mirror in Y:
# x -> -x), r180. A pair is EQUAL when the XOR of every compared layer is empty (area 0 at the
# kit's database unit, 1 nm). The report lists, per our cell, the nearest kit cell (smallest XOR
# area) so a near-copy is visible, not just a yes/no.
#
# Run:   klayout -b -r scripts/xor.py -rd ours=A.gds[,B.gds...] -rd kit=KIT.gds -rd report=OUT.txt
#        (or $PYTHON_EXE scripts/xor.py ours=... kit=... report=...)
# The top cell of each of our GDS files is the cell named like the file (A.gds -> A), else its
# only top cell.
# Extra mode for the positive controls (tests/12_damage_xor.tcl), run-time copies under build/:
#   mode=copy kit=KIT.gds src=KITCELL dst=NEWNAME out=OUT.gds xform=r0|mx|shift
#   (shift: one poly shape moved by 5 nm, a near-copy that must NOT be equal)
# Output lines (also in the report):  XOR_KITCELLS n / XOR_CELL name nearest=.. xor_um2=.. /
#   XOR_EQUAL ours kit orientation alignment / XOR_DONE
import sys, os, time

try:
    import pya as db  # inside klayout -b
except ImportError:
    import klayout.db as db

LAYERS = [("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
ORIENT = {"r0": db.Trans.R0, "mx": db.Trans.M0, "my": db.Trans.M90, "r180": db.Trans.R180}


def args():
    a = {}
    for k in ("ours", "kit", "report", "mode", "src", "dst", "out", "xform", "repo"):
        if k in globals():
            a[k] = globals()[k]
    for s in sys.argv[1:]:
        if "=" in s:
            k, v = s.split("=", 1)
            a[k] = v
    return a


def kit_check(a):
    """Refuse any kit but the spec's (tools/spec_get.tcl prints nokit and exits non-zero)."""
    import subprocess
    repo = a.get("repo") or (os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
                             if "__file__" in globals() else os.getcwd())
    p = subprocess.run(["tclsh", os.path.join(repo, "tools", "spec_get.tcl"), "kit"],
                       capture_output=True, text=True)
    if p.returncode != 0:
        sys.stdout.write(p.stdout + p.stderr)
        sys.exit(2)


def top_of(ly, path):
    stem = os.path.splitext(os.path.basename(path))[0]
    c = ly.cell(stem)
    if c is not None:
        return c
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise RuntimeError("%s: no cell %s and %d top cells" % (path, stem, len(tops)))
    return tops[0]


def cell_regions(ly, cell, scale):
    """Merged regions of the compared layers, flattened, in the kit dbu (scale = our dbu / kit dbu)."""
    t = db.ICplxTrans(scale)
    regs = {}
    for name, l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region()
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
        regs[name] = r.transformed(t).merged()
    bb = cell.bbox().transformed(t)
    return regs, bb


def oriented(regs, bb, orient):
    """Our cell in one orientation, in both alignments: {align: regs}."""
    tr = db.Trans(ORIENT[orient], 0, 0)
    r2 = {k: v.transformed(tr) for k, v in regs.items()}
    bb2 = bb.transformed(tr)
    out = {}
    out["bbox"] = {k: v.moved(-bb2.left, -bb2.bottom) for k, v in r2.items()}
    ub = db.Box()
    for v in r2.values():
        ub = ub + v.bbox()
    if ub.empty():
        ub = bb2
    out["layers"] = {k: v.moved(-ub.left, -ub.bottom) for k, v in r2.items()}
    return out


def aligned_kit(regs, bb):
    out = {"bbox": {k: v.moved(-bb.left, -bb.bottom) for k, v in regs.items()}}
    ub = db.Box()
    for v in regs.values():
        ub = ub + v.bbox()
    if ub.empty():
        ub = bb
    out["layers"] = {k: v.moved(-ub.left, -ub.bottom) for k, v in regs.items()}
    return out


def xor_area(a, b):
    tot = 0
    per = {}
    for name, _, _ in LAYERS:
        x = (a[name] ^ b[name]).area()
        per[name] = x
        tot += x
    return tot, per


def do_copy(a):
    ly = db.Layout()
    ly.read(a["kit"])
    src = ly.cell(a["src"])
    if src is None:
        raise RuntimeError("no kit cell " + a["src"])
    out = db.Layout()
    out.dbu = ly.dbu
    dst = out.create_cell(a["dst"])
    xf = a.get("xform", "r0")
    tr = db.Trans(db.Trans.M0 if xf == "mx" else db.Trans.R0, 0, 0)
    moved = False
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        oli = out.layer(info)
        it = src.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            sh = s.polygon.transformed(it.trans()) if (s.is_polygon() or s.is_box() or s.is_path()) else None
            if sh is not None:
                if xf == "shift" and not moved and info.layer == 66 and info.datatype == 20:
                    sh = sh.moved(5, 0)  # 5 nm: one poly shape off by one grid-ish step
                    moved = True
                dst.shapes(oli).insert(sh.transformed(tr))
            elif s.is_text():
                dst.shapes(oli).insert(s.text.transformed(it.trans()).transformed(tr))
            it.next()
    out.write(a["out"])
    print("XOR_COPY %s -> %s (%s) %s" % (a["src"], a["dst"], xf, a["out"]))


def do_xor(a):
    t0 = time.time()
    kit = db.Layout()
    kit.read(a["kit"])
    kdbu = kit.dbu
    kits = []
    for c in kit.each_cell():
        regs, bb = cell_regions(kit, c, 1.0)
        kits.append((c.name, aligned_kit(regs, bb)))
    lines = ["XOR_KITCELLS %d (every cell of %s)" % (len(kits), a["kit"]),
             "XOR_LAYERS " + " ".join("%s=%d/%d" % x for x in LAYERS)]
    nequal = 0
    for path in [p for p in a["ours"].split(",") if p]:
        ly = db.Layout()
        ly.read(path)
        cell = top_of(ly, path)
        regs, bb = cell_regions(ly, cell, ly.dbu / kdbu)
        own_area = sum(r.area() for r in regs.values())
        variants = {o: oriented(regs, bb, o) for o in ORIENT}
        best = None
        ncmp = 0
        for kname, kv in kits:
            for o, ov in variants.items():
                for al in ("bbox", "layers"):
                    tot, per = xor_area(ov[al], kv[al])
                    ncmp += 1
                    if best is None or tot < best[0]:
                        best = (tot, kname, o, al, per)
                    if tot == 0:
                        nequal += 1
                        lines.append("XOR_EQUAL %s %s %s %s" % (cell.name, kname, o, al))
        um2 = lambda x: x * kdbu * kdbu
        lines.append("XOR_CELL %s file=%s compared_layers_um2=%.4f comparisons=%d nearest=%s orient=%s align=%s "
                     "xor_um2=%.4f (%s)" % (cell.name, path, um2(own_area), ncmp, best[1], best[2], best[3],
                                            um2(best[0]), " ".join("%s=%.4f" % (k, um2(v)) for k, v in best[4].items())))
    lines.append("XOR_NEQUAL %d" % nequal)
    lines.append("XOR_TIME %.1f s" % (time.time() - t0))
    lines.append("XOR_DONE")
    txt = "\n".join(lines) + "\n"
    sys.stdout.write(txt)
    if "report" in a:
        with open(a["report"], "w") as f:
            f.write(txt)


a = args()
kit_check(a)
if a.get("mode", "xor") == "copy":
    do_copy(a)
else:
    do_xor(a)
