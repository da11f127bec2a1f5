"""KLayout-side checks of iffy-taps, run by lib/klayout.tcl with $PYTHON_EXE.

    checks.py pins IN.gds OUT.gds
        Copy of IN with pin shapes (datatype 16) added to the drawn layer
        (datatype 20) wherever the drawn layer does not already cover them, so
        the kit's KLayout deck (which reads only /20) sees the pins' metal.
        Prints: pins_copied N

    checks.py xor OURS.gds... -- LIB=KIT.gds...
        XOR of diff, poly, li1 and met1 of each of our cells (the top cell of
        each OURS.gds) against every kit cell of the same size, in all four
        orientations of the kit cell inside its boundary; a kit cell is equal
        to ours as copy() says. Prints one Tcl dict per kit library and per
        cell.

    checks.py lefpins LEF GDSDIR SITE_NAME SITE_NM HEIGHT_NM
        Every MACRO of LEF against GDSDIR/<macro>.gds: SIZE equals the cell
        boundary, a whole number of sites, one row high; SITE is SITE_NAME;
        every PIN rect lies on drawn shapes of its layer that belong to a net
        carrying the pin's own label. Prints Tcl-list lines (see lefpins()).

    checks.py texts GDS...
        Every text of each GDS: one Tcl-list line per file,
        gds FILE texts N zero {{CELL LAYER STRING} ...} sizes {SIZE ...},
        zero naming the texts whose size (the GDS magnification) is 0.

Lengths are integer database units (1 nm in every library read here).
"""
import re
import sys

import klayout.db as db

# GDS layers of sky130 (the kit's layer map): drawn, pin and label purposes.
DRAWN = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
         "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
         "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
         "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20)}
LABEL = {"nwell": (64, 5), "pwell": (64, 59), "li1": (67, 5), "met1": (68, 5),
         "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
# conductors whose pins the router writes on datatype 16 only
PIN_LAYERS = [66, 67, 68, 69, 70, 71, 72]
PIN_DT, DRAWN_DT = 16, 20
# cell boundary: Magic writes prBoundary as 235/4, the kit's libraries 236/0
BOUNDARY = [(235, 4), (236, 0)]
XOR_LAYERS = [("diff", (65, 20)), ("poly", (66, 20)), ("li1", (67, 20)), ("met1", (68, 20))]


def tcl(s):
    """A Tcl word for s (our names hold no braces)."""
    s = str(s)
    return s if s and re.fullmatch(r"[A-Za-z0-9_.:/+-]+", s) else "{" + s + "}"


def tcl_dict(pairs):
    return " ".join(f"{tcl(k)} {v}" for k, v in pairs)


def read(path):
    ly = db.Layout()
    ly.read(path)
    if abs(ly.dbu - 0.001) > 1e-9:
        raise SystemExit(f"{path}: database unit {ly.dbu} um, expected 0.001")
    return ly


def region(ly, cell, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


# --- pins 16 -> 20 ----------------------------------------------------------
def pins(src, dst):
    ly = read(src)
    copied = 0
    for num in PIN_LAYERS:
        lp = ly.find_layer(num, PIN_DT)
        if lp is None:
            continue
        ld = ly.layer(num, DRAWN_DT)
        for cell in ly.each_cell():
            pin = db.Region(cell.shapes(lp))      # polygons only, texts are left out
            if pin.is_empty():
                continue
            missing = pin - db.Region(cell.shapes(ld))
            if not missing.is_empty():
                copied += missing.count()
                cell.shapes(ld).insert(missing)
    ly.write(dst)
    print(f"pins_copied {copied}")


# --- cell size ----------------------------------------------------------------
def boundary(ly, cell):
    """(box, source) of a cell's boundary: its prBoundary, or else from its
    met1 supply rails, which are centred on the bottom and top cell edges and
    span the full width. (None, reason) when neither is there."""
    for ld in BOUNDARY:
        li = ly.find_layer(*ld)
        if li is not None:
            b = cell.bbox_per_layer(li)
            if not b.empty():
                return b, "boundary %d/%d" % ld
    m1 = region(ly, cell, DRAWN["met1"])
    if m1.is_empty():
        return None, "no boundary and no met1"
    bb = m1.bbox()
    bottom = [p.bbox() for p in m1.each() if p.bbox().bottom == bb.bottom]
    top = [p.bbox() for p in m1.each() if p.bbox().top == bb.top]
    if len(bottom) != 1 or len(top) != 1 or bottom[0].width() != bb.width() or top[0].width() != bb.width():
        return None, "no boundary and no full-width met1 rails"
    y0 = (bottom[0].bottom + bottom[0].top) // 2
    y1 = (top[0].bottom + top[0].top) // 2
    return db.Box(bb.left, y0, bb.right, y1), "met1 rails"


def orientations(w, h):
    """Transformations of a w x h box at the origin onto itself: the four
    orientations a placed cell can take (N, FN, FS, S in DEF terms)."""
    return [("N", db.Trans(0, False, 0, 0)),
            ("FN", db.Trans(2, True, w, 0)),     # mirror in x: x -> w - x
            ("FS", db.Trans(0, True, 0, h)),     # mirror in y: y -> h - y
            ("S", db.Trans(2, False, w, h))]


def layers_at_origin(ly, cell, box):
    t = db.Trans(-box.left, -box.bottom)
    return [region(ly, cell, ld).transformed(t) for _, ld in XOR_LAYERS]


def copy(same, transistors):
    """Whether a kit cell is equal to ours, given which layers' XOR is empty
    (same: one flag per XOR_LAYERS) and whether our cell has transistors
    (poly over diff). The mission's test is equality on diffusion, poly and
    the first metal, and either li1 or met1 may be read as the first metal;
    so a difference on any one layer alone hides no copy: three layers of
    four equal is equal. Where diffusion and poly draw transistors and both
    are the kit's, the devices are the kit cell's whatever its metal."""
    d = dict(zip([n for n, _ in XOR_LAYERS], same))
    return sum(same) >= 3 or (transistors and d["diff"] and d["poly"])


def xor(ours, kits):
    # kit cells indexed by size
    by_size = {}
    for lib, path in kits:
        ly = read(path)
        n, sources, unsized = 0, {}, []
        for cell in ly.each_cell():
            n += 1
            box, src = boundary(ly, cell)
            if box is None:
                unsized.append(cell.name)
                continue
            sources[src] = sources.get(src, 0) + 1
            by_size.setdefault((box.width(), box.height()), []).append((lib, ly, cell, box))
        heights = sorted({h for (w, h), v in by_size.items() for e in v if e[0] == lib})
        print("kitlib " + tcl_dict([("lib", tcl(lib)), ("gds", tcl(path)), ("cells", n),
                                    ("sized_by", "{" + tcl_dict(sorted(sources.items())) + "}"),
                                    ("unsized", "{" + " ".join(map(tcl, unsized)) + "}"),
                                    ("heights", "{" + " ".join(map(str, heights)) + "}")]))
    for path in ours:
        ly = read(path)
        tops = list(ly.each_top_cell())
        if len(tops) != 1:
            raise SystemExit(f"{path}: {len(tops)} top cells, expected one")
        cell = ly.cell(tops[0])
        box, src = boundary(ly, cell)
        if box is None:
            raise SystemExit(f"{path}: {cell.name} has no size ({src})")
        mine = layers_at_origin(ly, cell, box)
        if all(r.is_empty() for r in mine):
            raise SystemExit(f"{path}: {cell.name} has none of the compared layers")
        transistors = not (mine[0] & mine[1]).is_empty()
        per_lib = {lib: 0 for lib, _ in kits}
        equal, closest, most = [], None, None
        for lib, kly, kcell, kbox in by_size.get((box.width(), box.height()), []):
            per_lib[lib] += 1
            theirs = layers_at_origin(kly, kcell, kbox)
            for oname, t in orientations(box.width(), box.height()):
                diff = [(a ^ b.transformed(t)) for a, b in zip(mine, theirs)]
                area = sum(d.area() for d in diff)
                same = [d.is_empty() for d in diff]
                if copy(same, transistors):
                    equal.append(f"{kcell.name}:{oname}")
                if most is None or sum(same) > len(most[2]):
                    most = (kcell.name, oname, [n for (n, _), e in zip(XOR_LAYERS, same) if e])
                if closest is None or area < closest[0]:
                    per_layer = [d.area() for d in diff]
                    closest = (area, kcell.name, oname, per_layer)
        fields = [("cell", tcl(cell.name)), ("gds", tcl(path)), ("sized_by", tcl(src)),
                  ("width", box.width()), ("height", box.height()),
                  ("compared", "{" + tcl_dict(per_lib.items()) + "}"),
                  ("orientations", 4), ("transistors", int(transistors)),
                  ("equal", "{" + " ".join(equal) + "}")]
        if most:
            fields.append(("most_layers_equal", "{" + tcl_dict([("cell", tcl(most[0])), ("orient", most[1]),
                                                               ("layers", "{" + " ".join(most[2]) + "}")]) + "}"))
        if closest:
            layer_areas = " ".join(f"{n} {a / 1e6:.4f}" for (n, _), a in zip(XOR_LAYERS, closest[3]))
            fields.append(("closest", "{" + tcl_dict([("cell", tcl(closest[1])), ("orient", closest[2]),
                                                     ("xor_um2", f"{closest[0] / 1e6:.4f}"),
                                                     ("layers", "{" + layer_areas + "}")]) + "}"))
        print("ours " + tcl_dict(fields))


# --- LEF pins on their shapes ------------------------------------------------
def nm(s):
    return int(round(float(s) * 1000))


def parse_lef(path):
    """{macro: {size, site, origin, pins: {name: [(layer, box)]}}} from a LEF
    as Magic writes it (one statement per line)."""
    macros, m, pin, layer = {}, None, None, None
    for raw in open(path):
        w = raw.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            m = macros.setdefault(w[1], {"pins": {}, "size": None, "site": None, "origin": None})
        elif m is None:
            continue
        elif w[0] == "SIZE":
            m["size"] = (nm(w[1]), nm(w[3]))
        elif w[0] == "SITE":
            m["site"] = w[1]
        elif w[0] == "ORIGIN":
            m["origin"] = (nm(w[1]), nm(w[2]))
        elif w[0] == "PIN":
            pin = w[1]
            m["pins"].setdefault(pin, [])
        elif w[0] == "OBS":
            pin = None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and pin is not None:
            m["pins"][pin].append((layer, db.Box(*[nm(x) for x in w[1:5]])))
        elif w[0] == "END" and len(w) > 1 and pin is not None and w[1] == pin:
            pin = None
        elif w[0] == "END" and len(w) > 1 and w[1] in macros:
            m = None
    return macros


def nets_of(ly, cell, bound):
    """Connectivity of the cell's conductors: wells through their taps, the
    taps and li1 through licon, and the metal stack. Diffusion and poly are
    left out: a pin must sit on its net's metal, not reach it through a
    transistor. The p-well is the cell's boundary outside the nwell."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in DRAWN.items() if n not in ("diff", "poly")}
    pwell = db.Region(bound) - lay["nwell"]
    l2n.register(pwell, "pwell")
    ntap = lay["tap"] & lay["nwell"]
    ptap = lay["tap"] - lay["nwell"]
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")
    lay.update(pwell=pwell, ntap=ntap, ptap=ptap)
    chain = [("nwell", "ntap"), ("pwell", "ptap"), ("ntap", "licon"), ("ptap", "licon"),
             ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
             ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"),
             ("via3", "met4"), ("met4", "via4"), ("via4", "met5")]
    for n in lay:
        l2n.connect(lay[n])
    for a, b in chain:
        l2n.connect(lay[a], lay[b])
    texts = {}
    for n, ld in LABEL.items():
        texts[n] = l2n.make_text_layer(ly.layer(*ld), n + "_label")
        l2n.connect(lay[n], texts[n])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = []
    for net in circuit.each_net():
        names = set()
        for t in texts.values():
            for tx in l2n.texts_of_net(net, l2n.layer_index(t), True).each():
                names.add(tx.string)
        shapes = {n: l2n.shapes_of_net(net, lay[n], True) for n in LABEL}
        nets.append((names, shapes))
    return nets


def lefpins(lef, gdsdir, site_name, site, height):
    macros = parse_lef(lef)
    print("macros " + " ".join(map(tcl, macros)))
    for name, m in macros.items():
        bad, rects = [], 0
        ly = read(f"{gdsdir}/{name}.gds")
        cell = ly.cell(name)
        if cell is None:
            print("macro " + tcl_dict([("name", tcl(name)), ("rects", 0),
                                       ("problems", "{" + tcl(f"no cell {name} in its GDS") + "}")]))
            continue
        bound, src = boundary(ly, cell)
        if bound is None or not src.startswith("boundary"):
            bad.append(f"no prBoundary in the GDS ({src})")
        else:
            if m["size"] != (bound.width(), bound.height()):
                bad.append(f"SIZE {m['size']} is not the boundary {bound.width()} x {bound.height()}")
            if (bound.left, bound.bottom) != (0, 0) or m["origin"] != (0, 0):
                bad.append(f"ORIGIN {m['origin']} / boundary corner {bound.left},{bound.bottom} not at 0 0")
        if m["size"] is None:
            bad.append("no SIZE")
        else:
            if m["size"][0] % site or m["size"][0] <= 0:
                bad.append(f"width {m['size'][0]} is not a whole number of {site} nm sites")
            if m["size"][1] != height:
                bad.append(f"height {m['size'][1]} is not the row height {height}")
        if m["site"] != site_name:
            bad.append(f"SITE {m['site']} is not {site_name}")
        if not m["pins"]:
            bad.append("no PIN")
        if bound is not None:
            nets = nets_of(ly, cell, bound)
            for pin, shapes in m["pins"].items():
                if not shapes:
                    bad.append(f"pin {pin} has no RECT")
                for layer, box in shapes:
                    rects += 1
                    if layer not in LABEL:
                        bad.append(f"pin {pin}: layer {layer} is not checked here")
                        continue
                    r = db.Region(box)
                    owners = [names for names, sh in nets if (r - sh[layer]).is_empty()]
                    if not owners:
                        bad.append(f"pin {pin} {layer} {box} is not on one net's drawn {layer}")
                    elif not any(pin in names for names in owners):
                        bad.append(f"pin {pin} {layer} {box} lies on a shape labelled "
                                   f"{sorted(set().union(*owners)) or 'nothing'}, not {pin}")
        print("macro " + tcl_dict([("name", tcl(name)), ("rects", rects),
                                   ("problems", "{" + " ".join(tcl(b) for b in bad) + "}")]))


# --- text sizes ----------------------------------------------------------------
def texts(paths):
    for path in paths:
        ly = read(path)
        n, zero, sizes = 0, [], set()
        for cell in ly.each_cell():
            for li in ly.layer_indexes():
                info = ly.get_info(li)
                for s in cell.shapes(li).each(db.Shapes.STexts):
                    n += 1
                    sizes.add(s.text.size)
                    if s.text.size <= 0:
                        zero.append("{" + " ".join(tcl(x) for x in (cell.name, f"{info.layer}/{info.datatype}", s.text.string)) + "}")
        print("gds " + tcl_dict([("gds", tcl(path)), ("texts", n), ("zero", "{" + " ".join(zero) + "}"),
                                 ("sizes", "{" + " ".join(map(str, sorted(sizes))) + "}")]))


def main(argv):
    if argv[:1] == ["pins"] and len(argv) == 3:
        pins(argv[1], argv[2])
    elif argv[:1] == ["xor"] and "--" in argv:
        i = argv.index("--")
        kits = [a.split("=", 1) for a in argv[i + 1:]]
        xor(argv[1:i], kits)
    elif argv[:1] == ["lefpins"] and len(argv) == 6:
        lefpins(argv[1], argv[2], argv[3], int(argv[4]), int(argv[5]))
    elif argv[:1] == ["texts"] and len(argv) > 1:
        texts(argv[1:])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
