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
# area over all kit cells, orientations and alignments) and the FRACTION
#   frac = XOR area (sum over the five layers) / OUR cell's area on the five layers
#          (sum over the layers of each layer's merged area, in our cell only).
# Why that area: the XOR counts only area drawn on these layers, so the fraction compares like
# with like; the cell box would count empty space, so a sparse cell could hide a near-copy. Our
# own area (not the kit cell's or the union) is one fixed number per cell, so the nearest kit cell
# by XOR area is also the nearest by fraction. Gate 09 calls frac < spec xor_min_frac a copy.
#
# Run:   klayout -b -r scripts/xor.py -rd ours=A.gds[,B.gds...] -rd kit=KIT.gds -rd report=OUT.txt
#        (or $PYTHON_EXE scripts/xor.py ours=... kit=... report=...)
# The top cell of each of our GDS files is the cell named like the file (A.gds -> A), else its
# only top cell.
# Extra mode for the damage cases (tests/12_damage_xor.tcl), run-time copies under build/ only:
#   mode=copy kit=KIT.gds src=KITCELL dst=NEWNAME out=OUT.gds xform=X [frac=F]
#   X: r0 (renamed), mx (mirrored in X), shift (one poly shape moved 5 nm), licon (one licon
#   added inside diff under existing li1), lilicon (one licon with a new li1 pad), extra (met1
#   shapes added in empty met1 space inside the cell so that the XOR against KITCELL is the
#   fraction F of the copy's compared-layer area).
# Output lines (also in the report):  XOR_KITCELLS n / XOR_CELL name ... nearest=.. xor_um2=..
#   own_dbu2=.. xor_dbu2=.. frac=.. / XOR_EQUAL ours kit orientation alignment / XOR_DONE
import sys, os, time

try:
    import pya as db  # inside klayout -b
except ImportError:
    import klayout.db as db

LAYERS = [("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
ORIENT = {"r0": db.Trans.R0, "mx": db.Trans.M0, "my": db.Trans.M90, "r180": db.Trans.R180}


def args():
    a = {}
    for k in ("ours", "kit", "report", "mode", "src", "dst", "out", "xform", "repo", "frac"):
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


def find_spot(w, h, area, inside, avoid):
    """Lower-left corner (x, y) of the first w x h box (dbu, 10 nm scan, bottom-up then left to
    right: deterministic) that lies in `area` (a Box) and in `inside` (a Region, or None) and
    keeps the given spacing from each avoided Region: [(region, space), ...]. None if none fits."""
    step = 10
    for y in range(area.bottom, area.top - h + 1, step):
        for x in range(area.left, area.right - w + 1, step):
            b = db.Box(x, y, x + w, y + h)
            if inside is not None and not (db.Region(b) - inside).is_empty():
                continue
            if all((db.Region(b.enlarged(sp, sp)) & r).is_empty() for r, sp in avoid):
                return x, y
    return None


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
    if xf not in ("r0", "mx", "shift", "licon", "lilicon", "extra"):
        raise RuntimeError("unknown xform " + xf)
    tr = db.Trans(db.Trans.M0 if xf == "mx" else db.Trans.R0, 0, 0)
    moved = False
    note = ""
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
                    note = "poly shape %s moved +5 nm in x" % sh.bbox()
                dst.shapes(oli).insert(sh.transformed(tr))
            elif s.is_text():
                dst.shapes(oli).insert(s.text.transformed(it.trans()).transformed(tr))
            it.next()
    if xf == "shift" and not moved:
        raise RuntimeError("no poly shape to move in " + a["src"])
    if xf in ("licon", "lilicon", "extra"):
        # the kit cell's own shapes (r0), to place the additions inside its cell box
        def reg(l, d):
            i = ly.find_layer(l, d)
            return db.Region(src.begin_shapes_rec(i)).merged() if i is not None else db.Region()
        box = src.bbox()
        for l, d in ((235, 4), (236, 0), (81, 4)):  # prBoundary / boundary / areaid.sc: the cell box
            if not reg(l, d).is_empty():
                box = reg(l, d).bbox()
                break
        diff, poly, licon, li1, met1 = reg(65, 20), reg(66, 20), reg(66, 44), reg(67, 20), reg(68, 20)
        if xf in ("licon", "lilicon"):
            c = 170  # licon 0.17 x 0.17 inside diff (0.04 enclosure), 0.055 from poly
            if xf == "licon":
                # under existing li1, clear of every licon: only a layer the XOR does not compare changes
                tiers = [(diff.sized(-40) & li1, [(poly, 55), (licon, 170)]),
                         (diff & li1, [(licon, 1)])]
            else:
                # with its own li1 pad 0.17 x 0.33 (li1 min area), the pad clear of the existing li1
                tiers = [(diff.sized(-40), [(poly, 55), (licon, 170), (li1.sized(0, 80), 170)]),
                         (diff.sized(-40), [(poly, 55), (licon, 1), (li1.sized(0, 80), 1)]),
                         (diff, [(licon, 1), (li1.sized(0, 80), 1)])]
            p = None
            for tier, (inside, avoid) in enumerate(tiers):
                p = find_spot(c, c, inside.bbox() & box, inside, avoid)
                if p is not None:
                    break
            if p is None:
                raise RuntimeError("no place for a %s in %s" % (xf, a["src"]))
            dst.shapes(out.layer(66, 44)).insert(db.Box(p[0], p[1], p[0] + c, p[1] + c))
            note = "licon at (%d,%d) nm (placement tier %d: %s)" % (p[0], p[1], tier, (
                "clear of poly and licons by the rules, under li1", "under li1, touching no licon")[tier]
                if xf == "licon" else ("clear of poly, licons and li1 by the rules",
                                       "clear of poly, touching no licon or li1",
                                       "touching no licon or li1")[tier])
            if xf == "lilicon":
                pad = db.Box(p[0], p[1] - 80, p[0] + c, p[1] + c + 80)
                dst.shapes(out.layer(67, 20)).insert(pad)
                note += ", li1 pad %s" % pad
        else:
            # extra met1 of area x in empty met1 space: XOR = x, the copy's area = A0 + x, so
            # frac = x / (A0 + x)  ->  x = F A0 / (1 - F)
            F = float(a["frac"])
            a0 = sum(reg(l, d).area() for _, l, d in LAYERS)
            x = F * a0 / (1.0 - F)
            h = 400
            w = int(round(x / h))
            inner = db.Box(box.left, box.bottom + 400, box.right, box.top - 400)  # clear of the rails
            p = find_spot(w, h, inner, None, [(met1, 140)])
            if p is None:
                raise RuntimeError("no place for %d x %d nm of met1 in %s" % (w, h, a["src"]))
            dst.shapes(out.layer(68, 20)).insert(db.Box(p[0], p[1], p[0] + w, p[1] + h))
            note = "met1 %d x %d nm at (%d,%d), target frac %.6f = %d / %d dbu2" % (
                w, h, p[0], p[1], F, w * h, a0 + w * h)
    out.write(a["out"])
    print("XOR_COPY %s -> %s (%s) %s %s" % (a["src"], a["dst"], xf, a["out"], note))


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
        # frac: see the header (XOR over our own area on the compared layers); integers for the gate
        frac = float(best[0]) / own_area if own_area > 0 else float("nan")
        lines.append("XOR_CELL %s file=%s compared_layers_um2=%.4f comparisons=%d nearest=%s orient=%s align=%s "
                     "xor_um2=%.4f own_dbu2=%d xor_dbu2=%d frac=%.6f (%s)" % (
                         cell.name, path, um2(own_area), ncmp, best[1], best[2], best[3], um2(best[0]),
                         own_area, best[0], frac, " ".join("%s=%.4f" % (k, um2(v)) for k, v in best[4].items())))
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
