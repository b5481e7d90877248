"""Own rule checks on a drawn GDS: latch-up tie distance (LU.b) and wide-metal spacing.

Usage: python3 layout/rules.py GDS [GDS ...]   prints each rule's count, exits 1 on any
violation and 2 on a missing or unreadable file (or one with no top cell).
"""
import sys

import klayout.db as db

# layers (kit layer map)
ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134}

LU_B = 20.0          # um, N+ outside a well to a substrate tie

# wide-metal spacing: (layers, wider than, run above, space) in um
WIDE = [
    ("M1.wide", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mx.wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.wide10", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class GdsError(Exception):
    pass


def load(path):
    """The layout and its single top cell; a missing, unreadable or empty file raises."""
    ly = db.Layout()
    try:
        ly.read(str(path))
    except Exception as e:  # klayout raises RuntimeError on a bad stream
        raise GdsError("%s: unreadable (%s)" % (path, str(e).splitlines()[0]))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise GdsError("%s: %d top cells" % (path, len(tops)))
    return ly, tops[0]


def region(ly, top, layer, datatypes=(0,)):
    r = db.Region()
    for dt in datatypes:
        li = ly.find_layer(layer, dt)
        if li is not None:
            r += db.Region(top.begin_shapes_rec(li))
    return r.merged()


def um(ly, x):
    return int(round(x / ly.dbu))


def lu_b(ly, top, dist=LU_B):
    """Parts of N+ active outside NWell farther than dist from a contacted substrate tie."""
    activ = region(ly, top, ACTIV[0])
    psd = region(ly, top, PSD[0])
    nwell = region(ly, top, NWELL[0])
    cont = region(ly, top, CONT[0])
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = ties.sized(um(ly, dist))          # octagonal corners: exact along x and y
    far = nplus - reach
    return list(far.each())


def wide_space(ly, top, layers, wider, run, space):
    """Edge pairs closer than space beside a part wider than `wider`, facing it over more than `run`."""
    bad = []
    for name in layers:
        metal = region(ly, top, METALS[name], (0, 2))      # drawing and pin shapes
        if metal.is_empty():
            continue
        h = um(ly, wider) // 2 + 1                        # opening: keeps width > wider
        wide = metal.sized(-h).sized(h) & metal
        if wide.is_empty():
            continue
        near = wide.sized(1)
        pairs = metal.space_check(um(ly, space), False, db.Metrics.Projection, None,
                                  um(ly, run) + 1, None)
        for ep in pairs.each():
            for e in (ep.first, ep.second):
                part = db.Edges([e]).inside_part(near)
                if part.length() > um(ly, run):
                    bad.append((name, ep))
                    break
    return bad


def check(path):
    """{rule: [violations]} of one GDS."""
    ly, top = load(path)
    out = {"LU.b": lu_b(ly, top)}
    for rule, layers, wider, run, space in WIDE:
        out[rule] = wide_space(ly, top, layers, wider, run, space)
    return out


def main(paths):
    if not paths:
        print("rules: no GDS given")
        return 2
    status = 0
    for path in paths:
        try:
            res = check(path)
        except GdsError as e:
            print("rules: %s" % e)
            status = 2
            continue
        for rule, items in res.items():
            print("rules: %s %s: %d violation%s" % (path, rule, len(items), "" if len(items) == 1 else "s"))
            for it in items[:5]:
                print("    at", it)
            if items and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
