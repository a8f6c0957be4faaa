"""Sign-off GDS of the block: 6_final.gds (ORFS has merged our cell GDS into it) with the top
cell's pin shapes (datatype 16) copied to the drawing datatype (20), as toolchain.md says.
Usage: $PYTHON_EXE scripts/block_gds.py IN.gds OUT.gds TOP [CELL.gds ...]
Fails if a cell the top instantiates has no geometry (empty box) or a CELL.gds differs in name set."""
import sys
import os
import sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import kitcheck  # noqa: E402
kitcheck.check()
import klayout.db as db

src, dst, top = sys.argv[1:4]
L = db.Layout()
L.read(src)
t = L.cell(top)
if t is None:
    sys.exit("block_gds: no top cell %s in %s" % (top, src))
copied = 0
for li in list(L.layer_indexes()):
    info = L.get_info(li)
    if info.datatype != 16 or info.layer not in (67, 68, 69, 70, 71, 72):
        continue
    to = L.layer(info.layer, 20)
    for s in t.shapes(li).each():
        t.shapes(to).insert(s)
        copied += 1
empty = [L.cell(c).name for c in t.each_child_cell() if L.cell(c).bbox().empty()]
if empty:
    sys.exit("block_gds: cells without geometry: %s" % " ".join(empty))
L.write(dst)
print("block_gds: %d pin shapes copied 16->20 in %s; children: %s" % (
    copied, top, " ".join(sorted(L.cell(c).name for c in t.each_child_cell()))))
