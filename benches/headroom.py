#!/usr/bin/env python3
# ============================================================================
# headroom.py  --  saturation margin of the signal-path stacks
# ============================================================================
"""Least |vds| - |vdsat| of the signal-path devices, after benches/headroom.sp.

A drawn cell runs as its extracted netlist, where devices are renumbered and
split into fingers, so each device is found by the model, length and nets
that its cell's schematic in spice/ gives it. A device with no finger, or
with fingers that do not add up to its width, fails the run.
"""

import os
import re
import sys

CHANNEL = "xrx.xchan"
SHOW_FILE = "headroom_op.txt"
WIDTH_TOLERANCE = 0.01

# ----------------------------------------------------------------------------
# Judged devices
# ----------------------------------------------------------------------------
# Diodes and switches are left out. A device listed once stands for every
# device of its cell with the same model, length and nets (the parallel load
# units of the multiplier).
DEVICES = """
    xcsa.xmt     xcsa.xm1a    xcsa.xm1b    xcsa.xm2a    xcsa.xm2b
    xcsa.xm3a    xcsa.xm3b    xcsa.xm4a    xcsa.xm4b    xcsa.xm5a
    xcsa.xm5b    xcsa.xm6     xcsa.xm7

    xshaper.xmult.xmt1   xshaper.xmult.xm1a   xshaper.xmult.xm1b
    xshaper.xmult.xmn1   xshaper.xmult.xmp1a
    xshaper.xmult.xmt2   xshaper.xmult.xm2a   xshaper.xmult.xmn2
    xshaper.xmult.xmp2a
    xshaper.xmult.xmt3   xshaper.xmult.xm3b   xshaper.xmult.xmn3
    xshaper.xmult.xmc3   xshaper.xmult.xmp3
    xshaper.xmult.xmt4   xshaper.xmult.xm4a   xshaper.xmult.xm4b
    xshaper.xmult.xmn4a  xshaper.xmult.xmn4b  xshaper.xmult.xmp4a
    xshaper.xmult.xmp4b

    xshaper.xamp.xmnt    xshaper.xamp.xmin    xshaper.xamp.xmip
    xshaper.xamp.xmlo    xshaper.xamp.xmp2    xshaper.xamp.xmn2

    xshaper.xbuf.xmps    xshaper.xbuf.xmf1a   xshaper.xbuf.xmc
    xshaper.xbuf.xmnx

    xbias.xbuf_tail      xbias.xbuf_in_p      xbias.xbuf_in_n
    xbias.xbuf_ld_o
""".split()


class HeadroomError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for line in raw:
        line = re.split(r"\s\$", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, folder, cells, top):
    """Add the subcircuits of path, and of its local includes, to cells."""
    current = None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) > 1:
            name = words[1].strip("'\"")
            included = os.path.normpath(os.path.join(folder, name))
            if included.startswith(os.path.normpath(folder) + os.sep) and os.path.exists(included):
                read_netlist(included, folder, cells, top)
            continue
        if keyword == ".subckt":
            current = words[1].lower()
            if current in cells:
                raise HeadroomError(f"subcircuit {current} is defined twice in the run")
            cells[current] = []
            continue
        if keyword == ".ends":
            current = None
            continue
        if keyword[0] == "x":
            (cells[current] if current else top).append(instance(words))


def instance(words):
    """Name, nets, cell and parameters of an X line."""
    name = words[0].lower()
    positional = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return {"name": name, "nets": [n.lower() for n in positional[:-1]],
            "cell": positional[-1].lower(), "params": params}


def number(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise HeadroomError(f"cannot read the size {text}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    return value * scale.get(suffix[:1], 1.0) if suffix else value


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
def read_show(path):
    """vds and vdsat of every MOS, from ngspice show with altshow set."""
    points = {}
    device = None
    with open(path) as handle:
        for line in handle:
            if not line.startswith(" ") and line.rstrip().endswith(":"):
                device = line.strip()[:-1].lower()
                points[device] = {}
                continue
            words = line.split()
            if device and len(words) == 2 and words[0] in ("vds", "vdsat"):
                points[device][words[0]] = float(words[1])
    return points


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------
def key(device):
    """Model, length, gate and channel nets of a MOS; None for other devices."""
    if "fet" not in device["cell"] or len(device["nets"]) != 4:
        return None
    drain, gate, source = device["nets"][:3]
    length = round(number(device["params"]["l"]), 4)
    return (device["cell"], length, gate, frozenset((drain, source)))


def find(path, cells, top, schematics):
    """ngspice names of the fingers of one schematic device, with the check."""
    words = path.split(".")
    devices = top
    cell = None
    for word in words[:-1]:
        found = [d for d in devices if d["name"] == word]
        if len(found) != 1 or found[0]["cell"] not in cells:
            raise HeadroomError(f"{path}: no subcircuit instance {word}")
        cell = found[0]["cell"]
        devices = cells[cell]

    schematic = schematics.setdefault(cell, load_schematic(cell))
    wanted = [d for d in schematic if d["name"] == words[-1]]
    if not wanted:
        raise HeadroomError(f"{path}: {words[-1]} is not in spice/{cell}.spice")
    target = key(wanted[0])

    fingers = [d for d in devices if d["cell"] not in cells and key(d) == target]
    if not fingers:
        raise HeadroomError(f"{path}: no device of {cell} in the run has the model, length and nets of {words[-1]}")
    drawn = sum(number(d["params"]["w"]) for d in fingers)
    meant = sum(number(d["params"]["w"]) for d in schematic if key(d) == target)
    if abs(drawn - meant) > WIDTH_TOLERANCE * meant:
        raise HeadroomError(f"{path}: fingers add up to w = {drawn:g}, the schematic has {meant:g}")

    prefix = "m." + ".".join(words[:-1])
    return [f"{prefix}.{d['name']}.m{d['cell']}" for d in fingers]


def load_schematic(cell):
    path = os.path.join("spice", f"{cell}.spice")
    if not os.path.exists(path):
        raise HeadroomError(f"no schematic {path} for cell {cell}")
    cells, top = {}, []
    read_netlist(path, os.path.dirname(path), cells, top)
    if cell not in cells:
        raise HeadroomError(f"{path} does not define {cell}")
    return cells[cell]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(folder):
    show_path = os.path.join(folder, SHOW_FILE)
    deck = os.path.join(folder, "run.sp")
    for path in (show_path, deck):
        if not os.path.exists(path):
            raise HeadroomError(f"{path} is missing; the deck did not run")

    cells, top = {}, []
    read_netlist(deck, folder, cells, top)
    points = read_show(show_path)
    schematics = {}

    least = None
    for path in DEVICES:
        margins = []
        for name in find(f"{CHANNEL}.{path}", cells, top, schematics):
            point = points.get(name)
            if point is None or "vds" not in point or "vdsat" not in point:
                raise HeadroomError(f"{path}: ngspice reported no operating point for {name}")
            margins.append(abs(point["vds"]) - abs(point["vdsat"]))
        margin = min(margins) * 1000
        print(f"{path:24s} {len(margins):3d} devices  margin {margin:8.1f} mV")
        least = margin if least is None else min(least, margin)

    print(f"headroom_mv = {least:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: headroom.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (HeadroomError, OSError, ValueError, KeyError) as error:
        sys.exit(f"headroom: {error}")
