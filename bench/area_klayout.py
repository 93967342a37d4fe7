# Second reading of an instance's area (bench/area.tcl reads it with Magic): KLayout on the GDS.
#   klayout -b -r bench/area_klayout.py -rd gds=FILE -rd top=CELL -rd lane=CELL
# Prints, in um: "RESULT dbu D", "RESULT lane x1 y1 x2 y2" (the lane cell's box: every shape,
# the prBoundary included), "RESULT inst x1 y1 x2 y2" per instance of the lane cell in the top
# cell (its box in the top cell), "RESULT top x1 y1 x2 y2" (the top cell's box), then "RESULT end".
# Anything it cannot read: one "ERROR ..." line and exit 1.
import sys
import pya

def fail(msg):
    print("ERROR " + msg)
    sys.stdout.flush()
    sys.exit(1)

def box(b):
    return "%.4f %.4f %.4f %.4f" % (b.left, b.bottom, b.right, b.top)

try:
    gds, top, lane = gds, top, lane  # noqa: F821 (set by -rd)
except NameError:
    fail("usage: klayout -b -r bench/area_klayout.py -rd gds=FILE -rd top=CELL -rd lane=CELL")
ly = pya.Layout()
try:
    ly.read(gds)
except Exception as e:
    fail("%s: KLayout cannot read it: %s" % (gds, str(e).splitlines()[0]))
for name in (top, lane):
    if not ly.has_cell(name):
        fail("%s: no cell %s" % (gds, name))
tc = ly.cell(top)
lc = ly.cell(lane)
print("RESULT dbu %.6g" % ly.dbu)
print("RESULT lane " + box(lc.dbbox()))
for inst in tc.each_inst():
    if inst.cell_index == lc.cell_index():
        if inst.is_regular_array():
            fail("%s: an array instance of %s" % (gds, lane))
        print("RESULT inst " + box(inst.dbbox()))
print("RESULT top " + box(tc.dbbox()))
print("RESULT end")
