#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_spice.py  Synthesise vref_logic and write its SPICE netlist
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

LIBERTY_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
BUILD = "build/logic"
SCRIPT = "rtl/vref_logic.ys"
GATE_NETLIST = os.path.join(BUILD, "vref_logic.v")
SPICE_NETLIST = os.path.join(BUILD, "vref_logic.sp")

PORTS = (["vdd", "vss", "rst_n", "test_clk", "test_data", "fast_settle"]
         + ["trim%d" % bit for bit in range(5)]
         + ["test_mode", "test_mode_n", "sel_raw", "sel_ptat", "sel_ctat",
            "settle", "settle_n"]
         + ["therm%d" % bit for bit in range(31)])

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Wire load estimate
# A local route in a block of about 30 um by 30 um, plus a short branch to
# each input pin that the net reaches.
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


def fail(message):
    sys.exit("logic_spice: " + message)


# ----------------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------------

def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    return os.path.join(root, KIT_CELLS, *parts)


def spice_pin_orders(path):
    orders = {}
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def liberty_directions(path, cells):
    with open(path) as handle:
        text = handle.read()
    directions = {}
    starts = [(match.start(), match.group(1))
              for match in re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)', text)]
    starts.append((len(text), None))
    for (start, name), (end, _) in zip(starts, starts[1:]):
        if name not in cells:
            continue
        body = text[start:end]
        pins = {}
        for match in re.finditer(
                r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?direction\s*:\s*"?(\w+)"?',
                body):
            pins[match.group(1)] = match.group(2)
        directions[name] = pins
    return directions


# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------

def net_name(expression):
    expression = expression.strip()
    if re.fullmatch(r"\d*'[bh][01xz]+", expression):
        fail("constant %s in the gate netlist, which would need a tie cell"
             % expression)
    if expression.startswith("{"):
        fail("concatenation %s on a cell pin" % expression)
    expression = re.sub(r"\s+", "", expression.lstrip("\\"))
    match = re.fullmatch(r"(trim|therm)\[(\d+)\]", expression)
    if match:
        return match.group(1) + match.group(2)
    if expression in PORTS:
        return expression
    return "net_" + re.sub(r"[^A-Za-z0-9]+", "_", expression).strip("_")


def read_gate_netlist(path):
    with open(path) as handle:
        text = re.sub(r"/\*.*?\*/", "", handle.read(), flags=re.S)

    instances = []
    for match in re.finditer(
            r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        cell, name, body = match.groups()
        pins = {}
        for pin in re.finditer(r"\.(\w+)\s*\(((?:[^()])*)\)", body):
            if pin.group(2).strip():
                pins[pin.group(1)] = net_name(pin.group(2))
        instances.append((cell, name.lstrip("\\"), pins))

    aliases = [(net_name(left), net_name(right)) for left, right in
               re.findall(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", text, re.M)]
    other = re.findall(r"^\s*(\w+)\s+\S+\s*\(", text, re.M)
    unknown = sorted(set(name for name in other
                         if not name.startswith("sky130_fd_sc_hd__")
                         and name != "module"))
    if unknown:
        fail("cells outside sky130_fd_sc_hd: " + ", ".join(unknown))
    return instances, aliases


def merge_aliases(instances, aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in PORTS and right in PORTS:
            fail("ports %s and %s share a net" % (left, right))
        if right in PORTS:
            left, right = right, left
        parent[right] = left

    return [(cell, name, {pin: find(net) for pin, net in pins.items()})
            for cell, name, pins in instances]


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

def build_spice(instances, orders, directions):
    drivers = {}
    sinks = {}
    lines = []
    for cell, name, pins in instances:
        if cell not in orders:
            fail("%s is missing from the kit's SPICE" % cell)
        instance = "x" + re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            direction = directions.get(cell, {}).get(pin)
            if direction is None:
                fail("%s pin %s has no direction in the Liberty" % (cell, pin))
            net = pins.get(pin)
            if net is None:
                if direction != "output":
                    fail("%s %s input %s is unconnected" % (cell, name, pin))
                net = "open_%s_%s" % (instance[1:], pin.lower())
            if direction == "output":
                if net in drivers:
                    fail("net %s has two drivers" % net)
                drivers[net] = instance
            else:
                sinks[net] = sinks.get(net, 0) + 1
            nodes.append(net)
        lines.append("%s %s %s" % (instance, " ".join(nodes), cell))

    inputs = set(PORTS[2:11])
    for port in PORTS[2:]:
        if port in inputs and port in drivers:
            fail("input %s is driven by %s" % (port, drivers[port]))
        if port not in inputs and port not in drivers:
            fail("output %s has no driver" % port)
    for net in sinks:
        if net not in drivers and net not in inputs:
            fail("net %s has no driver" % net)

    loads = []
    for net in sorted(set(drivers) | set(sinks)):
        if net.startswith("open_"):
            continue
        farads = WIRE_BASE_FF + WIRE_PER_PIN_FF * sinks.get(net, 0)
        loads.append("cw_%s %s vss %gf" % (net, net, farads))
    return lines, loads


def write_spice(path, lines, loads, source="rtl/, so edit the RTL instead"):
    rule = "* " + "-" * 76
    header = [
        rule,
        "* %s  Test logic and trim decoder on hd cells" % os.path.basename(path),
        rule,
        "* Written by scripts/logic_spice.py from %s." % source,
        "",
    ]
    ports = [".subckt vref_logic " + " ".join(PORTS[:17])]
    for start in range(17, len(PORTS), 12):
        ports.append("+ " + " ".join(PORTS[start:start + 12]))
    wires = ["", "* Estimated wire loads"] + loads if loads else []
    body = header + ports + ["", "* Cells"] + lines + wires + ["", ".ends vref_logic", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(body))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def routed(netlist, path):
    """The routed netlist of the stock flow as vref_logic, for LVS.

    The cells' supply and well pins go to vdd and vss, the port order is
    the schematic's, and no wire loads are added, since the layout has
    its own wires.
    """
    instances, aliases = read_gate_netlist(netlist)
    if not instances:
        fail("no cells in " + netlist)
    instances = merge_aliases(instances, aliases)
    liberty = kit_path("lib", LIBERTY_NAME)
    directions = liberty_directions(liberty, set(cell for cell, _, _ in instances))
    lines, _ = build_spice(instances, spice_pin_orders(kit_path("spice", "sky130_fd_sc_hd.spice")),
                           directions)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    write_spice(path, lines, [], "the routed netlist " + netlist)
    print("logic_spice: %d cells in %s" % (len(lines), path))


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "routed":
        routed(sys.argv[2], sys.argv[3])
        return
    if len(sys.argv) != 1:
        fail("usage: logic_spice.py [routed NETLIST.v OUT.sp]")
    os.makedirs(BUILD, exist_ok=True)

    liberty = kit_path("lib", LIBERTY_NAME)
    link = os.path.join(BUILD, LIBERTY_NAME)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(liberty, link)

    result = subprocess.run(
        ["yosys", "-q", "-l", os.path.join(BUILD, "yosys.log"), SCRIPT])
    if result.returncode != 0:
        fail("yosys failed, see %s" % os.path.join(BUILD, "yosys.log"))

    instances, aliases = read_gate_netlist(GATE_NETLIST)
    if not instances:
        fail("no cells in " + GATE_NETLIST)
    instances = merge_aliases(instances, aliases)
    cells = set(cell for cell, _, _ in instances)
    orders = spice_pin_orders(kit_path("spice", "sky130_fd_sc_hd.spice"))
    directions = liberty_directions(liberty, cells)
    lines, loads = build_spice(instances, orders, directions)
    write_spice(SPICE_NETLIST, lines, loads)
    print("logic_spice: %d cells, %d nets in %s"
          % (len(lines), len(loads), SPICE_NETLIST))


if __name__ == "__main__":
    main()
