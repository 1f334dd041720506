#!/usr/bin/env python3
# ==============================================================================
# seq_state_ic.py  Initial conditions of the sequencer in one state
# ==============================================================================
"""Write .ic lines that hold the synthesised sequencer in one state."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import verilog_to_spice as v2s  # noqa: E402

# register values in Power-down with rst_n and pd_req high, and in Active
# with rst_n high and pd_req low
STATES = {
    "power-down": {
        "rst_meta": 1,
        "rst_sync": 1,
        "pd_meta":  1,
        "req":      1,
        "state[3]": 1,
        "state[2]": 0,
        "state[1]": 0,
        "state[0]": 1,
    },
    "active": {
        "rst_meta": 1,
        "rst_sync": 1,
        "pd_meta":  0,
        "req":      0,
        "state[3]": 0,
        "state[2]": 0,
        "state[1]": 1,
        "state[0]": 1,
    },
}
TITLES = {"power-down": "Power-down", "active": "Active"}
REGISTERS = sorted(STATES["power-down"])

# Yosys drops the names of the two flops that reset high, because it maps them
# to reset-low flops with inverted data. They are found by what they copy.
COPIES = {
    "rst_sync": "rst_meta",
    "pd_meta":  "pd_req",
    "req":      "pd_meta",
}

# storage nodes of each flop and their level relative to Q
STORAGE = {
    "sg13g2_dfrbpq_1": {"net4": 1, "net6": 0, "net5": 1, "net2": 0, "net1": 0},
}
FLOP_PINS = ("D", "Q")
SEQUENTIAL = re.compile(r"sg13g2_(s?df|dl)")
CHAIN = {r"sg13g2_buf_\d+": ("A", "X", 0), r"sg13g2_inv_\d+": ("A", "Y", 1)}


class StateError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def chain_role(cell):
    for pattern, role in CHAIN.items():
        if re.fullmatch(pattern, cell):
            return role
    return None


def load(netlist_path, kit):
    module = v2s.parse(netlist_path)
    ports, nets, instances, _ = v2s.connect(module)
    aliases = {}
    for bit in list(nets.parent):
        aliases.setdefault(nets.find(bit), set()).add(bit)

    def root(bit):
        return None if bit is None or bit[0] == "const" else nets.find(bit[1])

    flops, drivers = [], {}
    for instance in instances:
        cell = instance["cell"]
        kit.cell(cell, f"{netlist_path}:{instance['line']}")
        pins = {pin: root(bit) for pin, bit in instance["pins"].items()}
        if cell in STORAGE:
            for pin in FLOP_PINS:
                if pins.get(pin) is None:
                    raise StateError(f"flop {instance['name']} has no {pin} net")
            flops.append({"name": instance["name"], "cell": cell, **pins})
        elif SEQUENTIAL.match(cell):
            raise StateError(f"no storage nodes known for {cell} "
                             f"({instance['name']})")
        role = chain_role(cell)
        if role and pins.get(role[0]) and pins.get(role[1]):
            drivers[pins[role[1]]] = (pins[role[0]], role[2])
    return ports, aliases, flops, drivers


def names_of(net, aliases):
    return aliases.get(net, set()) | {net}


# ------------------------------------------------------------------------------
# Register assignment
# ------------------------------------------------------------------------------

def assign(flops, aliases, drivers, ports):
    """Map every flop to (register, inverted)."""
    held = {}
    for flop in flops:
        found = [name for name in names_of(flop["Q"], aliases) if name in REGISTERS]
        if len(found) > 1:
            raise StateError(f"flop {flop['name']} drives {', '.join(found)}")
        if found:
            held[flop["name"]] = (found[0], 0)

    meaning = {port: (port, 0) for port in ports}
    changed = True
    while changed:
        changed = False
        for flop in flops:
            if flop["name"] in held:
                continue
            for other in flops:
                if other["name"] in held:
                    meaning[other["Q"]] = held[other["name"]]
            net, inverted, visited = flop["D"], 0, set()
            while net not in meaning and net in drivers and net not in visited:
                visited.add(net)
                net, flip = drivers[net]
                inverted ^= flip
            if net not in meaning:
                continue
            source, polarity = meaning[net]
            copies = [r for r, s in COPIES.items() if s == source]
            if len(copies) == 1:
                held[flop["name"]] = (copies[0], inverted ^ polarity)
                changed = True

    lost = [flop["name"] for flop in flops if flop["name"] not in held]
    if lost:
        raise StateError(f"flops {' '.join(lost)} hold no known register")
    registers = sorted(register for register, _ in held.values())
    if registers != REGISTERS:
        missing = sorted(set(REGISTERS) - set(registers))
        doubled = sorted({r for r in registers if registers.count(r) > 1})
        raise StateError(f"registers missing {missing or 'none'}, held twice "
                         f"{doubled or 'none'}")
    return held


# ------------------------------------------------------------------------------
# Initial conditions
# ------------------------------------------------------------------------------

def level(value):
    return "{vdd}" if value else "0"


def check_storage(kit):
    for cell, nodes in STORAGE.items():
        if cell not in kit.bodies:
            continue
        inside = {word.lower() for words in kit.bodies[cell] for word in words[1:]}
        missing = [node for node in nodes if node.lower() not in inside]
        if missing:
            raise StateError(f"{cell} in {kit.path} has no node "
                             f"{' '.join(missing)}")


def initial_conditions(netlist_path, cells_path, instance="xseq", state="power-down",
                       name="sram_seq_powerdown.ic"):
    values = STATES[state]
    kit = v2s.Kit(cells_path)
    check_storage(kit)
    ports, aliases, flops, drivers = load(netlist_path, kit)
    held = assign(flops, aliases, drivers, ports)

    ruler = "* " + "=" * 78
    out = [f"* Generated by scripts/seq_state_ic.py from {netlist_path}; "
           "do not edit.",
           ruler,
           f"* {name}  Sequencer flops held in {TITLES[state]}",
           ruler]
    for flop in sorted(flops, key=lambda f: f["name"]):
        register, inverted = held[flop["name"]]
        q = values[register] ^ inverted
        cell = v2s.spice_name(flop["name"]).lower()
        # A Q net that is a port takes the bench's net name, which every
        # bench gives the same name as the port.
        q_node = v2s.spice_name(flop["Q"]).lower()
        q_node = q_node if flop["Q"] in ports else f"{instance}.{q_node}"
        nodes = [(q_node, q)]
        nodes += [(f"{instance}.x{cell}.{node}", q if same else 1 - q)
                  for node, same in STORAGE[flop["cell"]].items()]
        out.append(f"* {flop['name']} holds "
                   f"{'~' if inverted else ''}{register}")
        out.append(v2s.wrap([".ic", *[f"v({name})={level(value)}"
                                      for name, value in nodes]]))
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", default=None,
                        help="kit cell SPICE file (default from PDK_ROOT and PDK)")
    parser.add_argument("--instance", default="xseq",
                        help="instance name of the sequencer in the benches")
    parser.add_argument("--state", choices=sorted(STATES), default="power-down",
                        help="state to hold (default power-down)")
    args = parser.parse_args(argv)
    try:
        text = initial_conditions(args.netlist, args.cells or v2s.default_cells(),
                                  args.instance.lower(), args.state,
                                  pathlib.Path(args.output).name)
    except (v2s.NetlistError, StateError) as error:
        print(f"seq_state_ic.py: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
