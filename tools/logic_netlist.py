#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit with junction areas and wiring.

The instance pins follow the .subckt lines of the kit's cell SPICE file,
which Yosys's own write_spice does not. Every cell used is copied from that
file under a name of its own, with ad, as, pd and ps on each transistor and
identical parallel fingers folded into one device, and each routed net gets
its extracted capacitance from the flow's SPEF.
"""

import argparse
import json
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"
LOCAL_PREFIX = "donvec_hd__"

# diffusion lengths from the gate edge, in um
# A contacted end is 0.055 um from the gate to the contact (licon.11), the 0.17 um contact
# (licon.1) and 0.06 um of diffusion beyond it (licon.5c), about 0.29 um. Contacted ends are
# taken as unshared, which errs high. A node between two gates with no contact is the 0.21 um
# poly spacing (poly.2), half of it on each side.
CONTACTED = 0.29
SHARED = 0.105


def read_kit_cells(path):
    """{cell: (pins, [device lines])} of the kit's cell SPICE file."""
    cells = {}
    name = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1]
                cells[name] = (fields[2:], [])
            elif keyword.startswith(".ends"):
                name = None
            elif name and fields[0][0] in "Xx":
                cells[name][1].append(fields)
            elif name and fields[0].startswith("+") and cells[name][1]:
                cells[name][1][-1].extend(field for field in fields if field != "+")
    return cells


def scaled(value):
    """A kit dimension such as 420000u, in um under the kit's scale of 1e-6."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", value)
    if not match:
        raise SystemExit(f"dimension {value} is not in the kit's micro units")
    return float(match.group(1)) * 1e-6


def junctions(pins, devices):
    """Device lines with ad, as, pd and ps added, for one cell."""
    gates = {fields[2] for fields in devices}
    ends = {}
    for fields in devices:
        for node in (fields[1], fields[3]):
            ends[node] = ends.get(node, 0) + 1

    lines = []
    for fields in devices:
        params = dict(item.split("=", 1) for item in fields[6:])
        if set(params) != {"w", "l"}:
            raise SystemExit(f"device {' '.join(fields)} has parameters other than w and l")
        width = scaled(params["w"])
        sizes = []
        for node in (fields[1], fields[3]):
            shared = node not in pins and node not in gates and ends[node] == 2
            length = SHARED if shared else CONTACTED
            sizes.append((width * length, 2 * (width + length)))
        (drain_area, drain_perimeter), (source_area, source_perimeter) = sizes
        lines.append(f"{' '.join(fields[:6])} w={width:g} l={scaled(params['l']):g}"
                     f" ad={drain_area:.4g} as={source_area:.4g} pd={drain_perimeter:.4g} ps={source_perimeter:.4g}")
    return lines


def merged(lines):
    """Device lines with identical parallel fingers folded into one device of m fingers.

    A kit cell draws a wide driver as fingers of one size, each its own device, and each
    device costs the same at every time point however wide it is. Fingers that share
    every node, with drain and source taken either way round, and every size are one
    device of m = fingers, which ngspice simulates exactly as the parallel copies,
    except that the copies share one mismatch draw.
    """
    groups = {}
    for line in lines:
        name, drain, gate, source, body, model, *sizes = line.split()
        params = dict(item.split("=", 1) for item in sizes)
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (drain, gate, source, body, model, tuple(sorted(params.items())))
        groups.setdefault(key, []).append(name)
    folded = []
    for (drain, gate, source, body, model, params), names in groups.items():
        sizes = " ".join(f"{key}={value}" for key, value in params)
        count = f" m={len(names)}" if len(names) > 1 else ""
        folded.append(f"{names[0]} {drain} {gate} {source} {body} {model} {sizes}{count}")
    return folded


def local_cells(used, kit_cells):
    lines = []
    for kind in sorted(used):
        pins, devices = kit_cells[kind]
        if not devices:
            raise SystemExit(f"cell {kind} has no transistors in the kit SPICE file")
        lines.append(f".subckt {local_name(kind)} {' '.join(pins)}")
        lines.extend(merged(junctions(pins, devices)))
        lines.append(f".ends {local_name(kind)}")
    return lines


def local_name(kind):
    return LOCAL_PREFIX + kind.removeprefix(CELL_PREFIX)


def read_spef(path):
    """{net name: total capacitance in F}, coupling included, of a SPEF file."""
    units = {"F": 1, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    names = {}
    nets = {}
    unit = None
    in_map = False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "*C_UNIT":
                unit = float(fields[1]) * units[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                in_map = True
            elif in_map and re.fullmatch(r"\*\d+", fields[0]):
                names[fields[0]] = fields[1]
            elif fields[0] == "*D_NET":
                in_map = False
                if unit is None:
                    raise SystemExit(f"{path} gives no *C_UNIT before its nets")
                name = names.get(fields[1], fields[1]).replace("\\", "")
                nets[name] = float(fields[2]) * unit
            elif fields[0].startswith("*") and not re.fullmatch(r"\*\d+", fields[0]):
                in_map = False
    if not nets:
        raise SystemExit(f"{path} holds no *D_NET")
    return nets


def spef_bit(module, name):
    """The netlist bit of a SPEF net name such as _05_, net12 or steering[3]."""
    netnames = module["netnames"]
    if name in netnames and len(netnames[name]["bits"]) == 1:
        return netnames[name]["bits"][0]
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match and match.group(1) in netnames:
        net = netnames[match.group(1)]
        index = int(match.group(2)) - net.get("offset", 0)
        if net.get("upto"):
            index = len(net["bits"]) - 1 - index
        if 0 <= index < len(net["bits"]):
            return net["bits"][index]
    raise SystemExit(f"SPEF net {name} is not in the netlist")


def flat_name(name, index, width, renames):
    base = renames.get(name, name)
    return f"{base}{index}" if width > 1 else base


def build(module, top, kit_cells, renames, order=(), wiring=None, output_wire=0.0):
    net_names = {}
    ports = []
    port_directions = {}

    # the flow writes ports in its own order; the subcircuit keeps the rtl's
    listed = list(module["ports"].items())
    if order:
        missing = sorted(set(name for name, _ in listed) ^ set(order))
        if missing:
            raise SystemExit(f"--order and the module's ports differ in {missing}")
        listed.sort(key=lambda item: order.index(item[0]))
    for name, port in listed:
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise SystemExit(f"port {name}[{index}] is tied to constant {bit}")
            if bit in net_names:
                raise SystemExit(f"port {name}[{index}] shares a net with {net_names[bit]}")
            net_names[bit] = flat_name(name, index, width, renames)
            port_directions[bit] = port["direction"]
            ports.append(net_names[bit])

    # named internal nets keep their names, enumerated ones become n<bit>
    taken = set(net_names.values())
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name") or re.fullmatch(r"_\d+_", name):
            continue
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            label = re.sub(r"[^A-Za-z0-9_]", "_", flat_name(name, index, width, {}))
            if isinstance(bit, int) and bit not in net_names and label not in taken:
                net_names[bit] = label
                taken.add(label)

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit} reaches a cell pin; map it to a tie cell")
        return net_names.setdefault(bit, f"n{bit}")

    # drivers before loads
    driven = {bit for bit, direction in port_directions.items() if direction == "input"}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "output":
                driven.update(b for b in bits if isinstance(b, int))

    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    used = set()
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_cells:
            raise SystemExit(f"cell {name} of type {kind} is not in the kit SPICE file")
        used.add(kind)
        nodes = []
        for pin in kit_cells[kind][0]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin)
            direction = cell["port_directions"].get(pin)
            if not bits:
                if direction == "output":
                    nodes.append(f"{re.sub(r'[^A-Za-z0-9_]', '_', name)}_{pin.lower()}_open")
                    continue
                raise SystemExit(f"input {pin} of cell {name} is unconnected")
            if direction == "input" and bits[0] not in driven:
                raise SystemExit(f"input {pin} of cell {name} has no driver")
            nodes.append(net(bits[0]))
        instance = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        lines.append(f"X{instance} {' '.join(nodes)} {local_name(kind)}")

    # routed wiring, lumped to ground with its coupling
    if wiring is not None:
        loads = {}
        for name, capacitance in wiring.items():
            bit = spef_bit(module, name)
            loads[bit] = loads.get(bit, 0.0) + capacitance
        unrouted = sorted(net(bit) for bit in driven if bit not in loads)
        if unrouted:
            raise SystemExit(f"the SPEF has no wiring for {', '.join(unrouted)}")
        lines.append("")
        for bit, capacitance in sorted(loads.items(), key=lambda item: net(item[0])):
            if capacitance > 0:
                lines.append(f"Cwire_{net(bit)} {net(bit)} vss {capacitance:.4g}")

    # wire from each output port to the next block
    if output_wire > 0:
        lines.append("")
        for bit, direction in port_directions.items():
            if direction == "output":
                lines.append(f"Cport_{net_names[bit]} {net_names[bit]} vss {output_wire:.4g}")

    lines.append(f".ends {top}")
    return local_cells(used, kit_cells) + [""] + lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json_netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="donvec_logic")
    parser.add_argument("--rename", action="append", default=[], metavar="BUS=BASE",
                        help="flattened name of a bus, for example steering=steer")
    parser.add_argument("--order", default="", help="port names in subcircuit order, separated by spaces")
    parser.add_argument("--spef", help="routed parasitics of the flow, lumped onto each net")
    parser.add_argument("--output-wire", type=float, default=0.0, metavar="FARAD",
                        help="capacitance of the wire from each output port to its load")
    args = parser.parse_args()

    renames = dict(item.split("=", 1) for item in args.rename)
    with open(args.json_netlist) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        raise SystemExit(f"module {args.top} is not in {args.json_netlist}")

    wiring = read_spef(args.spef) if args.spef else None
    lines = build(design["modules"][args.top], args.top, read_kit_cells(args.kit_spice), renames,
                  args.order.split(), wiring, args.output_wire)
    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} from {args.json_netlist}\n")
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
