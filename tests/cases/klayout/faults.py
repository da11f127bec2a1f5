"""Planted faults for the KLayout checks (tests/50_klayout.tcl), each written
to a copy under build/run; the input is never touched.

    faults.py narrow IN OUT CELL LAYER/DT WIDTH_NM
        In CELL, the first box (by left, bottom) of LAYER/DT that is taller
        than wide and is no pin (no shape of datatype 16 on it: the deck's
        run copies pins back onto the drawn layer) is cut to WIDTH_NM wide,
        keeping its left edge.
    faults.py kit_copy KIT.gds KITCELL OUT NEWNAME [ORIENT [LAYER/DT:X0,Y0,X1,Y1 ...]]
        KITCELL of a kit library copied alone into OUT under NEWNAME,
        optionally placed mirrored (FN) inside its boundary, with each box
        given (nm, in the copy's coordinates) added on its layer.
    faults.py stretch IN OUT CELL
        CELL's boundary (235/4) made two rows high: a size no kit cell has.
    faults.py drop_drawn_pins IN OUT
        Every drawn li1..met5 shape (datatype 20) that a pin shape
        (datatype 16) overlaps is cut back by the pin, so the pins stand on
        datatype 16 only, as in the router's GDS.
Prints one line saying what it changed.
"""
import sys

import klayout.db as db


def narrow(src, dst, cellname, ld, width):
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(cellname)
    if cell is None:
        raise SystemExit(f"no cell {cellname} in {src}")
    num, dt = [int(x) for x in ld.split("/")]
    layer = ly.find_layer(num, dt)
    lp = ly.find_layer(num, 16)
    pins = db.Region(cell.shapes(lp)) if lp is not None else db.Region()
    boxes = sorted((s for s in cell.shapes(layer).each()
                    if s.is_box() and s.box.width() < s.box.height()
                    and (pins & db.Region(s.box)).is_empty()),
                   key=lambda s: (s.box.left, s.box.bottom))
    if not boxes:
        raise SystemExit(f"{cellname} has no vertical box on {ld}")
    s = boxes[0]
    old = db.Box(s.box)
    s.box = db.Box(old.left, old.bottom, old.left + width, old.top)
    ly.write(dst)
    print(f"narrowed {cellname} {ld} {old} to {s.box}")


def kit_copy(src, kitcell, dst, newname, orient="N", *boxes):
    kit = db.Layout()
    kit.read(src)
    c = kit.cell(kitcell)
    if c is None:
        raise SystemExit(f"no cell {kitcell} in {src}")
    out = db.Layout()
    out.dbu = kit.dbu
    new = out.create_cell(newname)
    b = c.bbox_per_layer(kit.find_layer(236, 0))
    t = db.Trans(0, False, 0, 0) if orient == "N" else db.Trans(2, True, b.left + b.right, 0)
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        region_shapes = c.shapes(li)
        if region_shapes.is_empty():
            continue
        out.cell(new.cell_index()).shapes(out.layer(info)).insert(region_shapes, t)
    for b in boxes:
        ld, xy = b.split(":")
        num, dt = [int(x) for x in ld.split("/")]
        new.shapes(out.layer(num, dt)).insert(db.Box(*[int(x) for x in xy.split(",")]))
    out.write(dst)
    added = f" plus {' '.join(boxes)}" if boxes else ""
    print(f"copied {kitcell} as {newname} ({orient}){added}")


def stretch(src, dst, cellname):
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(cellname)
    li = ly.find_layer(235, 4)
    shapes = cell.shapes(li)
    b = cell.bbox_per_layer(li)
    shapes.clear()
    shapes.insert(db.Box(b.left, b.bottom, b.right, b.bottom + 2 * b.height()))
    ly.write(dst)
    print(f"boundary of {cellname} {b} stretched to two rows")


def drop_drawn_pins(src, dst):
    ly = db.Layout()
    ly.read(src)
    cut = 0
    for num in range(67, 73):
        lp, ld = ly.find_layer(num, 16), ly.find_layer(num, 20)
        if lp is None or ld is None:
            continue
        for cell in ly.each_cell():
            pins = db.Region(cell.shapes(lp))
            if pins.is_empty():
                continue
            drawn = db.Region(cell.shapes(ld))
            cell.shapes(ld).clear()
            cell.shapes(ld).insert(drawn - pins)
            cut += pins.count()
    ly.write(dst)
    print(f"drawn shapes cut back under {cut} pins")


if __name__ == "__main__":
    a = sys.argv[1:]
    if a[:1] == ["narrow"] and len(a) == 6:
        narrow(a[1], a[2], a[3], a[4], int(a[5]))
    elif a[:1] == ["kit_copy"] and len(a) >= 5:
        kit_copy(*a[1:])
    elif a[:1] == ["stretch"] and len(a) == 4:
        stretch(*a[1:])
    elif a[:1] == ["drop_drawn_pins"] and len(a) == 3:
        drop_drawn_pins(a[1], a[2])
    else:
        raise SystemExit(__doc__)
