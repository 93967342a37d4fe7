# Deliberate test input (tests/test_area.tcl, tests/test_checker.tcl): a planted GDS of an
# instance whose lane and macro boxes are known, for the area readers of bench/area.tcl.
#   klayout -b -r tests/cases/area_plant.py -rd out=FILE -rd top=CELL -rd lane=CELL
#       -rd lw=W -rd lh=H -rd ys="Y0 Y1 .." ?-rd mw=W -rd mh=H? ?-rd over=D? ?-rd under=D?
# The lane cell: a prBoundary (235/4) box 0 0 W H and a metal1 (68/20) box inside it (or, with
# over=D, a metal1 box reaching D um past the boundary's right edge; with under=D, one starting
# D um left of and below the boundary). The top cell: one instance
# of the lane cell at (1, Y) per Y of ys, and a prBoundary box 0 0 mw mh (default: around them).
# um, on the kit's 5 nm grid. Prints "planted FILE".
import pya
def f(name, default=None):
    v = globals().get(name, default)
    if v is None:
        raise SystemExit("area_plant.py: -rd %s= missing" % name)
    return v
out, top, lane = f("out"), f("top"), f("lane")
lw, lh = float(f("lw")), float(f("lh"))
ys = [float(y) for y in f("ys").split()]
over = float(f("over", "0"))
under = float(f("under", "0"))
ly = pya.Layout()
ly.dbu = 0.001
bnd = ly.layer(235, 4)
m1 = ly.layer(68, 20)
lc = ly.create_cell(lane)
lc.shapes(bnd).insert(pya.DBox(0, 0, lw, lh))
lo = -under if under > 0 else 1.0
lc.shapes(m1).insert(pya.DBox(lo, lo, lw + over if over > 0 else lw - 1.0, lh - 1.0))
tc = ly.create_cell(top)
for y in ys:
    tc.insert(pya.DCellInstArray(lc.cell_index(), pya.DTrans(1.0, y)))
mw = float(f("mw", str(lw + 2.0)))
mh = float(f("mh", str(max(ys + [0.0]) + lh + 1.0)))
tc.shapes(bnd).insert(pya.DBox(0, 0, mw, mh))
ly.write(out)
print("planted " + out)
