#!/usr/bin/env python3
# ==============================================================================
# bitline_load.py  Bit-line loads of the column, mux off and on
# ==============================================================================
"""Usage: bitline_load.py NETLIST [--cell CELL] [--header FILE] [--dir DIR]
                        [--max-imbalance PCT]

Measures the capacitance on BL and on BLB of CELL (the drawn column, from
its extraction) by a 100 MHz AC analysis in ngspice at the precharged state:
both lines at VDD, word lines, precharge, sense amplifier and write driver
off, with the mux leg off and then on. Prints bl_off_ff, blb_off_ff,
imbalance_off_pct and the same with _on, where the imbalance is the
difference over the smaller load. Exits 1 if an imbalance exceeds
--max-imbalance and 2 if the measurement cannot be made."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

# High enough that leakage through the off mux leg at a fast, hot corner
# (about 5% of the load at 1 MHz at ff, 70 C) does not count as load
FREQUENCY = 100e6
OSDI = ["psp103.osdi", "psp103_nqs.osdi"]

# Port of the cell to the deck's node, and whether it is a control input
# held through a driver's resistance.
PORTS = {
    "BL":       ("bl", False),
    "BLB":      ("blb", False),
    "PRE_N":    ("pre_n", True),
    "SEL":      ("sel", True),
    "SEL_N":    ("sel_n", True),
    "SAE":      ("sae", True),
    "WEN":      ("wen", True),
    "DIN":      ("din", True),
    "DL":       ("dl", False),
    "DLB":      ("dlb", False),
    "DOUT":     ("dout", False),
    "VDDARRAY": ("vdd", False),
    "VDD":      ("vdd", False),
    "VGND":     ("0", False),
    "VSS":      ("0", False),
}
REQUIRED = ["BL", "BLB", "SEL", "SEL_N", "VSS"]

CONTROLS = {"pre_n": "{vdd}", "sel": "{mux*vdd}", "sel_n": "{(1-mux)*vdd}",
            "sae": "0", "wen": "0", "din": "0", "wl": "0"}

FIGURE = re.compile(r"^(c_(?:bl|blb)_(?:off|on))\s*=\s*(\S+)\s*$")


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ports(netlist, cell):
    """Port names of CELL in NETLIST, continuation lines joined."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            names = [word for word in words[2:] if "=" not in word]
            break
    else:
        raise MeasurementError(f"{path}: no subcircuit {cell}")

    for name in REQUIRED:
        if name not in names:
            raise MeasurementError(f"{path}: {cell} has no port {name}")
    for name in names:
        if name not in PORTS and not re.fullmatch(r"WL\d+", name):
            raise MeasurementError(f"{path}: {cell} has a port {name} of unknown use")
    return names


def node(name):
    if re.fullmatch(r"WL\d+", name):
        return "wl"
    return PORTS[name][0]


def deck(netlist, cell, names, header):
    lines = [f"bit-line loads of {cell}"]
    if header:
        lines.append(f".include {pathlib.Path(header).resolve()}")
    else:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise MeasurementError("PDK_ROOT is not set")
        models = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        lines += [f".lib {models / 'cornerMOSlv.lib'} mos_tt", ".temp 27", ".param vdd=1.2"]
    lines += [f".include {pathlib.Path(netlist).resolve()}", ""]

    lines.append("* column in the precharged state")
    lines.append(f"xcolumn {' '.join(node(name) for name in names)} {cell}")
    lines.append("vvdd    vdd 0 {vdd}")
    lines.append("vbl     bl  0 dc {vdd} ac 1")
    lines.append("vblb    blb 0 dc {vdd} ac 0")
    lines.append("")
    lines.append("* controls through a driver's resistance, mux leg off while mux = 0")
    lines.append(".param mux=0")
    for control, level in CONTROLS.items():
        lines.append(f"v{control:<7} {control}_drive 0 {level}")
        lines.append(f"r{control:<7} {control}_drive {control} 1k")
    lines.append("")

    # Each line is measured with the other held at VDD, so their coupling
    # counts in both loads.
    lines += [".control", "set num_threads=1"]
    for state in ("off", "on"):
        if state == "on":
            lines += ["alterparam mux=1", "reset"]
        for line, other in (("bl", "blb"), ("blb", "bl")):
            lines += [
                f"alter v{line} acmag=1",
                f"alter v{other} acmag=0",
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let c_{line}_{state} = -imag(i(v{line})) / (2 * pi * {FREQUENCY:g})",
                f"print c_{line}_{state}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(text, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise MeasurementError(f"{osdi / name}: missing")
        init.append(f"osdi {osdi / name}")

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "bitline_load.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "bitline_load.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise MeasurementError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError("ngspice timed out") from None
    output = result.stdout + result.stderr
    (folder / "bitline_load.log").write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed, see {folder / 'bitline_load.log'}")
    return output


def parse(output):
    """Loads in fF from ngspice's printout, each exactly once and positive."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            raise MeasurementError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"unreadable {name}: {text}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} is {text}, not a capacitance")
        values[name] = value * 1e15
    for state in ("off", "on"):
        for line in ("bl", "blb"):
            if f"c_{line}_{state}" not in values:
                raise MeasurementError(f"no c_{line}_{state} in the ngspice output")
    return values


def imbalance(first, second):
    return 100.0 * abs(first - second) / min(first, second)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the loads on BL and BLB.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="sram_critical_column")
    parser.add_argument("--header", help="models, temperature and vdd (default: tt, 27 C, 1.2 V)")
    parser.add_argument("--dir", default="build/bitline_load", help="run folder")
    parser.add_argument("--max-imbalance", type=float, help="largest imbalance allowed (%%)")
    args = parser.parse_args(argv)

    try:
        names = ports(args.netlist, args.cell)
        if args.header and not pathlib.Path(args.header).is_file():
            raise MeasurementError(f"{args.header}: no such file")
        values = parse(run(deck(args.netlist, args.cell, names, args.header), args.dir))
    except MeasurementError as error:
        print(f"bitline_load: {error}", file=sys.stderr)
        return 2

    worst = 0.0
    for state in ("off", "on"):
        bl = values[f"c_bl_{state}"]
        blb = values[f"c_blb_{state}"]
        share = imbalance(bl, blb)
        worst = max(worst, share)
        print(f"bl_{state}_ff = {bl:.3f}")
        print(f"blb_{state}_ff = {blb:.3f}")
        print(f"imbalance_{state}_pct = {share:.2f}")
    if args.max_imbalance is not None and worst > args.max_imbalance:
        print(f"bitline_load: imbalance {worst:.2f}% above {args.max_imbalance:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
