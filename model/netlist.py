# ==============================================================================
# netlist.py  Bitcell devices and the gate-shifted cell copy
# ==============================================================================

import pathlib
import re

CELL_NAME    = "sram_bitcell"
SHIFTED_NAME = "model_cell"

# role: (kind, channel nets, gate net)
ROLES = {
    "MPUL": ("pmos", {"vddarray", "q"},  "qb"),
    "MPDL": ("nmos", {"q", "vgnd"},      "qb"),
    "MPUR": ("pmos", {"vddarray", "qb"}, "q"),
    "MPDR": ("nmos", {"qb", "vgnd"},     "q"),
    "MPGL": ("nmos", {"bl", "q"},        "wl"),
    "MPGR": ("nmos", {"blb", "qb"},      "wl"),
}
DEVICES = list(ROLES)

MODELS      = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
UM_PER_UNIT = {"u": 1.0, "n": 1e-3, "": 1e6}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def subckt_lines(text, name=CELL_NAME):
    """Lines of one .subckt, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())

    start = None
    for number, line in enumerate(joined):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            if start is not None:
                raise NetlistError(f"{name}: defined twice")
            start = number
    if start is None:
        raise NetlistError(f"{name}: no .subckt in the netlist")
    for end in range(start + 1, len(joined)):
        if joined[end].split()[:1] and joined[end].split()[0].lower() == ".ends":
            return joined[start:end + 1]
    raise NetlistError(f"{name}: no .ends")


def _size(fields, key):
    for field in fields:
        if field.lower().startswith(key + "="):
            text = field.split("=", 1)[1].lower()
            match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(u|n|)", text)
            if not match:
                raise NetlistError(f"{key}={text}: not a size")
            return float(match.group(1)) * UM_PER_UNIT[match.group(2)]
    raise NetlistError(f"{' '.join(fields[:1])}: no {key}=")


def classify(lines):
    """Map each cell role to (line index, kind, width um, length um)."""
    ports = [port.lower() for port in lines[0].split()[2:]]
    if ports != ["bl", "blb", "wl", "vddarray", "vgnd", "vss"]:
        raise NetlistError(f"{CELL_NAME} ports {ports}: expected BL BLB WL VDDARRAY VGND VSS")

    found = {}
    for index, line in enumerate(lines[1:-1], 1):
        fields = line.split()
        if not fields or fields[0][0] not in "xXmM":
            continue
        models = [field for field in fields if field.lower() in MODELS]
        if not models:
            continue
        if len(fields) < 6 or fields[5].lower() not in MODELS:
            raise NetlistError(f"{fields[0]}: expected NAME D G S B MODEL")
        kind = MODELS[fields[5].lower()]
        drain, gate, source = (net.lower() for net in fields[1:4])
        roles = [role for role, (role_kind, channel, role_gate) in ROLES.items()
                 if role_kind == kind and channel == {drain, source} and role_gate == gate]
        if len(roles) != 1:
            raise NetlistError(f"{fields[0]} ({kind} {drain} {gate} {source}): not a cell device")
        if roles[0] in found:
            raise NetlistError(f"{roles[0]}: found twice")
        for key in ("m", "ng", "nf"):
            for field in fields[6:]:
                if field.lower().startswith(key + "=") and field.split("=", 1)[1] not in ("1", "1.0"):
                    raise NetlistError(f"{fields[0]}: {field} is not handled")
        found[roles[0]] = (index, kind, _size(fields, "w"), _size(fields, "l"))

    missing = [role for role in ROLES if role not in found]
    if missing:
        raise NetlistError(f"{CELL_NAME}: no {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Shifted copy
# ------------------------------------------------------------------------------

def shifted_cell(lines, devices):
    """The cell as SHIFTED_NAME with a DC source v<role> in series with each gate.

    A positive source weakens its device: it lowers an NMOS gate and raises a
    PMOS gate. Every other line is kept.
    """
    out = [f".subckt {SHIFTED_NAME} " + " ".join(lines[0].split()[2:])]
    by_line = {index: role for role, (index, *_rest) in devices.items()}
    for index, line in enumerate(lines[1:-1], 1):
        if index not in by_line:
            out.append(line)
            continue
        role = by_line[index]
        kind = devices[role][1]
        fields = line.split()
        gate = fields[2]
        inner = f"g_{role.lower()}"
        fields[2] = inner
        if kind == "nmos":
            out.append(f"v{role.lower()} {gate} {inner} 0")
        else:
            out.append(f"v{role.lower()} {inner} {gate} 0")
        out.append(" ".join(fields))
    out.append(f".ends {SHIFTED_NAME}")
    return out


def read_cell(path):
    """Devices and shifted copy of the bitcell in a netlist file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    lines = subckt_lines(path.read_text())
    devices = classify(lines)
    return devices, shifted_cell(lines, devices)
