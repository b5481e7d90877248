#!/usr/bin/env python3
"""Stand-in of n columns: cells/column.spice written out flat in kit devices, each with m = {n}.

Reads the subcircuit `column` from cells/column.spice, its leaf cells from cells/*.spice and the
kit's standard cells (sg13g2_buf_1, sg13g2_inv_1) from the kit's sg13g2_stdcell.spice, and writes
one subcircuit `standin` with the same bank-side ports and a parameter n. Every instance of a
project cell or a standard cell is opened down to kit devices; every kit device gets m = {n}
(m = {k*n} where the cell gives it m = k). The kit's MOS and rhigh take m as their own
parameter; cap_cmim and cparasitic take it from ngspice's m on a subcircuit call, which ngspice 45
honours (benches/standin_check.sp measures both). Currents and charges scale by n, and every
internal node keeps its time constant.

A node inside a cell becomes PATH_NODE and a device XPATH_DEVICE, PATH being the instances' names
without their leading x (xlat, XCI: lat_CI). The cells' comments are kept. An element that is not
a subcircuit call, a call of an unknown subcircuit, a port count that does not match, a name met
twice or a line that cannot be read stops the script (exit status 1); a cell that the column
does not call may hold anything.

    python3 benches/rig/standin.py                 # writes benches/rig/bank_standin.spi
    python3 benches/rig/standin.py --out -         # prints it
"""
import argparse
import glob
import os
import sys

KIT_MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
KIT_PASSIVE = {"cap_cmim", "cparasitic", "rhigh"}
KIT_DEVICES = KIT_MOS | KIT_PASSIVE
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


class NetlistError(Exception):
    """A netlist the script cannot write out."""


class Subckt:
    def __init__(self, name, ports, source):
        self.name = name
        self.ports = ports
        self.source = source
        self.lines = []  # ("comment", text), ("call", name, nodes, ref, params), ("other", where, text)


def logical_lines(text, source):
    """(line number, text) of each logical line: continuations joined, blanks dropped."""
    out = []
    for num, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not out or out[-1][1].startswith("*"):
                raise NetlistError(f"{source}:{num}: continuation without a line")
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:].strip())
        else:
            out.append((num, line.strip()))
    return out


def parse(text, source):
    """Subcircuits of a netlist, by lower-case name."""
    subs = {}
    cur = None
    for num, line in logical_lines(text, source):
        where = f"{source}:{num}"
        if line.startswith("*"):
            if cur is not None:
                cur.lines.append(("comment", line))
            continue
        # drop an inline comment
        for mark in (" $ ", " ; "):
            if mark in line:
                line = line.split(mark)[0].rstrip()
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise NetlistError(f"{where}: .subckt inside {cur.name}")
            if len(tok) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if any("=" in t for t in tok[2:]) or any(t.lower() == "params:" for t in tok[2:]):
                raise NetlistError(f"{where}: parameters on {tok[1]} are not written out")
            cur = Subckt(tok[1], tok[2:], source)
        elif key == ".ends":
            if cur is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(tok) > 1 and tok[1].lower() != cur.name.lower():
                raise NetlistError(f"{where}: .ends {tok[1]} closes {cur.name}")
            if cur.name.lower() in subs:
                raise NetlistError(f"{where}: {cur.name} defined twice")
            subs[cur.name.lower()] = cur
            cur = None
        elif cur is None:
            raise NetlistError(f"{where}: '{line}' outside a subcircuit")
        elif key.startswith("x"):
            pos = [t for t in tok if "=" not in t]
            params = [t for t in tok if "=" in t]
            if len(pos) < 3 or tok[:len(pos)] != pos:
                raise NetlistError(f"{where}: cannot read '{line}'")
            for p in params:
                k, _, v = p.partition("=")
                if not k or not v:
                    raise NetlistError(f"{where}: cannot read parameter '{p}'")
            cur.lines.append(("call", tok[0], pos[1:-1], pos[-1], params))
        else:
            # written out only if a flattened cell holds it, and then refused
            cur.lines.append(("other", where, line))
    if cur is not None:
        raise NetlistError(f"{source}: {cur.name} has no .ends")
    return subs


def scaled(params, where):
    """params with m = {n}, or m = {k*n} where the cell gives m = k."""
    out = []
    k = None
    for p in params:
        name, _, val = p.partition("=")
        if name.lower() == "m":
            if k is not None:
                raise NetlistError(f"{where}: m given twice")
            k = val
            continue
        out.append(p)
    if k is None or k.strip("{}' ") in ("1", "1.0"):
        out.append("m={n}")
    else:
        out.append("m={%s*n}" % k.strip("{}' "))
    return out


def flatten(sub, lib, nodes, path, out, made, seen):
    """Write sub's devices into out, its ports on nodes, its own nodes as PATH_NODE.

    made maps every written device and node name to what it stands for, so that two
    things written under one name stop the script.
    """
    if len(nodes) != len(sub.ports):
        raise NetlistError(f"{sub.name} ({sub.source}) has {len(sub.ports)} ports, "
                           f"called with {len(nodes)}")
    if sub.name.lower() in seen:
        raise NetlistError(f"{sub.name} calls itself")
    ports = {p.lower(): n for p, n in zip(sub.ports, nodes)}

    def node(n):
        if n.lower() in ports:
            return ports[n.lower()]
        if n == "0":
            return n
        written = path + "_" + n if path else n
        what = f"{n.lower()} in {path or sub.name}"
        key = ("node", written.lower())
        if made.setdefault(key, what) != what:
            raise NetlistError(f"node {written} stands for both {made[key]} and {what}")
        return written

    for item in sub.lines:
        if item[0] == "comment":
            out.append(item[1])
            continue
        if item[0] == "other":
            raise NetlistError(f"{item[1]}: '{item[2].split()[0]}' is not a subcircuit call "
                               "of kit devices")
        _, name, pins, ref, params = item
        inst = path + "_" + name[1:] if path else name[1:]
        mapped = [node(p) for p in pins]
        where = f"{sub.source}: {name}"
        if ref.lower() in KIT_DEVICES:
            dev = "X" + inst if path else name
            if ("device", dev.lower()) in made:
                raise NetlistError(f"{where}: device name {dev} met twice")
            made[("device", dev.lower())] = f"{name} in {path or sub.name}"
            out.append(" ".join([dev] + mapped + [ref] + scaled(params, where)))
        elif ref.lower() in lib:
            if params:
                raise NetlistError(f"{where}: parameters on a call of {ref} are not written out")
            cell = lib[ref.lower()]
            out.append(f"* {inst}: {cell.name}")
            flatten(cell, lib, mapped, inst, out, made, seen | {sub.name.lower()})
        else:
            raise NetlistError(f"{where}: {ref} is neither a kit device nor a known cell")


def count(lines, kinds):
    """Devices among the written lines whose subcircuit is one of kinds."""
    n = 0
    for line in lines:
        if line.startswith("*"):
            continue
        pos = [t for t in line.split() if "=" not in t]
        n += pos[-1].lower() in kinds
    return n


def library(cells_dir, stdcell_file):
    """Project cells (cells/*.spice) and the kit's standard cells, by lower-case name."""
    lib = {}
    with open(stdcell_file) as f:
        std = parse(f.read(), os.path.basename(stdcell_file))
    files = sorted(glob.glob(os.path.join(cells_dir, "*.spice")))
    if not files:
        raise NetlistError(f"no cells in {cells_dir}")
    for path in files:
        with open(path) as f:
            subs = parse(f.read(), "cells/" + os.path.basename(path))
        for k, v in subs.items():
            if k in lib:
                raise NetlistError(f"{v.name} defined in {lib[k].source} and {v.source}")
            lib[k] = v
    for k, v in std.items():
        if k in lib:
            raise NetlistError(f"{v.name} defined in {lib[k].source} and the kit")
        lib[k] = v
    return lib


def standin(lib, top="column", name="standin"):
    """Text of the stand-in subcircuit of `top`, parameter n."""
    if top.lower() not in lib:
        raise NetlistError(f"no subcircuit {top}")
    col = lib[top.lower()]
    body = []
    made = {("node", p.lower()): f"{p} in {col.name}" for p in col.ports}
    flatten(col, lib, list(col.ports), "", body, made, set())
    n_mos = count(body, KIT_MOS)
    n_pas = count(body, KIT_PASSIVE)
    head = [
        f"* {name}: n columns in kit devices",
        f"* Generated by benches/rig/standin.py from {col.source}, the cells it calls and the kit's",
        f"* {os.path.basename(STDCELL)} ($PDK_ROOT/{os.path.dirname(STDCELL)}): do not edit,",
        "* run `make standin`. Each kit device carries m = {n}: currents and charges of n columns,",
        "* every node's time constant kept. The bench scales what it puts on PD, COL and OUT by n",
        "* (photodiode C and photocurrent, the 2 pF line, the 1 pF next stage).",
        f"* {n_mos} MOS, {n_pas} passive kit devices (one column's).",
    ]
    ports_line = " ".join(col.ports)
    sub = [f".subckt {name} {ports_line} n=1"]
    sub += body
    sub.append(f".ends {name}")
    return "\n".join(head + sub) + "\n"


def write_lines(text, width=100):
    """Wrap the long .subckt line with '+' continuations (a device stays on its line)."""
    out = []
    for line in text.splitlines():
        if not line.lower().startswith(".subckt") or len(line) <= width:
            out.append(line)
            continue
        tok = line.split()
        cur = tok[0]
        for t in tok[1:]:
            if len(cur) + 1 + len(t) > width:
                out.append(cur)
                cur = "+ " + t
            else:
                cur += " " + t
        out.append(cur)
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default=os.path.join(ROOT, "cells"))
    ap.add_argument("--stdcell", default=None, help="the kit's sg13g2_stdcell.spice")
    ap.add_argument("--top", default="column")
    ap.add_argument("--out", default=os.path.join(ROOT, "benches", "rig", "bank_standin.spi"))
    args = ap.parse_args(argv)
    std = args.stdcell
    if std is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            print("standin: PDK_ROOT is not set (the kit's standard cells)", file=sys.stderr)
            return 1
        std = os.path.join(pdk, STDCELL)
    try:
        text = write_lines(standin(library(args.cells, std), args.top))
    except (NetlistError, OSError) as e:
        print(f"standin: {e}", file=sys.stderr)
        return 1
    if args.out == "-":
        sys.stdout.write(text)
    else:
        with open(args.out, "w") as f:
            f.write(text)
        print(f"standin: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
