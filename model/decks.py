# ==============================================================================
# decks.py  ngspice decks of the retention model
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import snm_margin  # noqa: E402

from netlist import DEVICES, SHIFTED_NAME  # noqa: E402

ROWS          = 16
COLUMNS       = 16
NODESET_LOW   = 0.15
HOLD_FRACTION = 0.9
SWEEP_STEPS   = (2e-3, 1e-3, 0.5e-3)
OPTIONS       = "reltol=1e-4 vntol=1e-8 gmin=1e-18 itl1=500 itl2=500"
OSDI          = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FATAL = re.compile(r"error|aborted|too small|singular|not found|unknown", re.IGNORECASE)

# A point that falls back to the transient operating point is refused: with
# femtoampere node currents its pseudo-transient stops short of the DC solution.
STALLED = re.compile(r"source stepping failed|transient op", re.IGNORECASE)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-0-9.eE+]+)")


class SimulationError(Exception):
    pass


class ConvergenceError(SimulationError):
    pass


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def prepare(folder):
    """Run folder with an init file that loads the kit's OSDI models on one thread."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SimulationError(f"{osdi / name}: missing")
        lines.append(f"osdi {osdi / name}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, name, text, temperature):
    """Run one deck in batch mode and check its log."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    for line in output.splitlines():
        if STALLED.search(line):
            raise ConvergenceError(f"{deck}: {line.strip()}")
        if FATAL.search(line):
            raise SimulationError(f"{deck}: {line.strip()}")

    # The model's own .temp follows the header's, and the log must show it won.
    seen = [float(value) for value in TEMPERATURE.findall(output)]
    if not seen:
        raise SimulationError(f"{log}: no analysis temperature")
    if any(abs(value - temperature) > 1e-6 for value in seen):
        raise SimulationError(f"{log}: ran at {sorted(set(seen))} C, not {temperature} C")
    return output


def preamble(title, header, temperature, options=OPTIONS):
    return [title,
            f".include {header}",
            f".temp {temperature:g}",
            f".option {options}"]


# ------------------------------------------------------------------------------
# Array in power-down
# ------------------------------------------------------------------------------

def stores_high(row, column):
    return (row + column) % 2 == 0


def array_deck(header, netlist, temperature):
    lines = preamble("Retention model: array operating point in power-down", header, temperature)
    lines += [f".include {netlist}", ""]

    # checkerboard of 256 cells, word lines low
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xc{row}_{column} bl{column} blb{column} wl vdda vgnd vss sram_bitcell")

    # precharge on, footer released
    for column in range(COLUMNS):
        lines.append(f"xpre{column} bl{column} blb{column} vss vdda sram_precharge")
    lines += ["xfooter vgnd vss vss sram_footer",
              "vsupply vdda 0 {vdd}",
              "vwl     wl   0 0",
              "vss     vss  0 0",
              ""]

    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("{vdd}", NODESET_LOW) if stores_high(row, column) else (NODESET_LOW, "{vdd}")
            lines.append(f".nodeset v(xc{row}_{column}.q)={high} v(xc{row}_{column}.qb)={low}")
    lines += [f".nodeset v(vgnd)={NODESET_LOW}",
              "",
              ".control",
              "op",
              "print all",
              "print i(vsupply)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_print(output):
    values = {}
    for match in re.finditer(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def array_point(folder, header, netlist, temperature):
    """Settled VGND (V), supply current (A) and the smallest stored separation (V)."""
    output = run(folder, f"array_{temperature:g}c", array_deck(header, netlist, temperature), temperature)
    values = parse_print(output)
    for name in ("vgnd", "i(vsupply)"):
        if name not in values:
            raise SimulationError(f"array at {temperature:g} C: no {name} in the log")
    vgnd = values["vgnd"]

    separations = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q = values.get(f"xc{row}_{column}.q")
            qb = values.get(f"xc{row}_{column}.qb")
            if q is None or qb is None:
                raise SimulationError(f"array at {temperature:g} C: no q or qb of cell {row},{column}")
            separations.append((q - qb) if stores_high(row, column) else (qb - q))
    return vgnd, -values["i(vsupply)"], min(separations)


def holds(vdd, vgnd, separation):
    """True where the smallest stored separation keeps HOLD_FRACTION of VDD - VGND.

    An array below it has lost a value with no mismatch and no aging at all,
    so its bit Pfail is 1 at that bias (a footer cut from VGND does this).
    """
    return separation >= HOLD_FRACTION * (vdd - vgnd)


# ------------------------------------------------------------------------------
# Butterflies of the shifted cell
# ------------------------------------------------------------------------------

def butterfly_deck(header, cell_file, temperature, condition, cases, step=SWEEP_STEPS[0]):
    """One deck that sweeps a butterfly for every case (name, vgnd V, shifts mV).

    Hold: WL at VSS, bitlines at VDDARRAY, VGND forced per case.
    Read: WL and bitlines at VDDARRAY, VGND at VSS.
    """
    if condition not in ("hold", "read"):
        raise ValueError(condition)
    word_line = "0" if condition == "hold" else "{vdd}"
    lines = preamble(f"Retention model: {condition} butterflies", header, temperature)
    lines += [f".include {cell_file}",
              "",
              "* xq has Q forced and xqb has QB forced, by the same sweep",
              f"xq  bl blb wl vdda vgnd vss {SHIFTED_NAME}",
              f"xqb bl blb wl vdda vgnd vss {SHIFTED_NAME}",
              "vforce   force 0 0",
              "vforceq  xq.q   force 0",
              "vforceqb xqb.qb force 0",
              "",
              "vsupply  vdda 0 {vdd}",
              f"vwl      wl   0 {word_line}",
              "vbl      bl   0 {vdd}",
              "vblb     blb  0 {vdd}",
              "vgnd     vgnd 0 0",
              "vss      vss  0 0",
              "",
              ".control",
              "let supply = @vsupply[dc]"]
    for name, vgnd, shifts in cases:
        if condition == "read" and vgnd != 0:
            raise ValueError("a read butterfly has VGND at VSS")
        lines.append(f"alter vgnd dc = {vgnd:.6f}")
        for instance in ("xq", "xqb"):
            for device in DEVICES:
                value = shifts.get(device, 0.0) / 1000
                lines.append(f"alter @v.{instance}.v{device.lower()}[dc] = {value:.7f}")
        lines += [f"dc vforce 0 $&supply {step:g}",
                  f"wrdata {name}_q.dat v(xq.qb)",
                  f"wrdata {name}_qb.dat v(xqb.q)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_lobes(folder, name):
    """Signed lobes (mV) of one butterfly: (Q low, Q high)."""
    folder = pathlib.Path(folder)
    try:
        q_sweep = snm_margin.read_sweep(folder / f"{name}_q.dat")
        qb_sweep = snm_margin.read_sweep(folder / f"{name}_qb.dat")
        low, high = snm_margin.lobe_margins(q_sweep, qb_sweep)
    except snm_margin.MarginError as error:
        raise SimulationError(f"butterfly {name}: {error}") from None
    return 1000 * low, 1000 * high


def butterflies(folder, tag, header, cell_file, temperature, condition, cases):
    """Lobes of every case, from one ngspice run."""
    names = [name for name, _, _ in cases]
    if len(set(names)) != len(names):
        raise ValueError("case names repeat")
    for name in names:
        for suffix in ("_q.dat", "_qb.dat"):
            (pathlib.Path(folder) / f"{name}{suffix}").unlink(missing_ok=True)
    # A deck whose sweep stalls is run again with a finer step.
    for step in SWEEP_STEPS:
        try:
            run(folder, tag, butterfly_deck(header, cell_file, temperature, condition, cases, step),
                temperature)
            break
        except ConvergenceError:
            if step == SWEEP_STEPS[-1]:
                raise
    lobes = {}
    for name in names:
        lobes[name] = read_lobes(folder, name)
        for suffix in ("_q.dat", "_qb.dat"):
            (pathlib.Path(folder) / f"{name}{suffix}").unlink()
    return lobes
