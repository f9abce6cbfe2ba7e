# ============================================================================
# spice_netlist.py         kit-cell SPICE netlist from Yosys JSON
# ============================================================================
"""Writes the synthesised SAR logic as a subcircuit of sky130_fd_sc_hd cells.

Yosys's own write_spice takes each cell's pin order from the Liberty view,
which is not the order of the kit's SPICE subcircuits, and it has no power
pins. This writer takes the order from the kit's .subckt lines instead.
"""
import argparse
import json
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
INPUT_CELL = "sky130_fd_sc_hd__buf_1"
OUTPUT_CELL = "sky130_fd_sc_hd__buf_2"
TIE_CELL = "sky130_fd_sc_hd__conb_1"

# ----------------------------------------------------------------------------
# Port map of sar_logic_hd
# ----------------------------------------------------------------------------
# (subcircuit port, RTL port, bit, buffer) with buffer "in", "out" or None
def sar_ports():
    ports = [("CLK", "clk", 0, None), ("RST_N", "rst_n", 0, None),
             ("CMP", "cmp", 0, "in")]
    for name in ("rst_top", "exc_hi", "exc_lo", "comp_clk"):
        ports.append((name.upper(), name, 0, "out"))
    for bit in range(9, -1, -1):
        ports.append((f"CODE{bit}", "code", bit, "out"))
    for bit in range(9, -1, -1):
        ports.append((f"CODE_N{bit}", "code_n", bit, "out"))
    for bit in range(9, -1, -1):
        ports.append((f"DOUT{bit}", "dout", bit, None))
    ports.append(("DONE", "done", 0, None))
    return ports


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Kit cell pin orders
# ----------------------------------------------------------------------------
def read_cell_pins(text):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError("the cell library holds no .subckt line")
    return pins


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def write_netlist(design, cell_pins, top, subckt, ports, header):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not modules or top not in modules:
        raise NetlistError(f"the Yosys netlist has no module {top}")
    module = modules[top]
    rtl_ports = module.get("ports", {})
    cells = module.get("cells", {})

    # bit numbers of the RTL ports
    net = {}
    port_of_bit = {}
    for port, rtl, bit, buffer in ports:
        if rtl not in rtl_ports:
            raise NetlistError(f"module {top} has no port {rtl}")
        bits = rtl_ports[rtl]["bits"]
        if bit >= len(bits):
            raise NetlistError(f"port {rtl} has no bit {bit}")
        wire = bits[bit]
        if isinstance(wire, str):
            raise NetlistError(f"port {rtl}[{bit}] is tied to constant {wire}")
        if buffer is None and wire in port_of_bit:
            raise NetlistError(f"ports {port_of_bit[wire]} and {port} share one net")
        port_of_bit.setdefault(wire, port)
        if buffer == "in":
            net[wire] = f"{port.lower()}_buf"
        elif buffer == "out":
            net.setdefault(wire, f"core_{port.lower()}")
        else:
            net[wire] = port

    # names of the inner nets
    for name, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 1):
            continue
        for index, wire in enumerate(info["bits"]):
            if isinstance(wire, int) and wire not in net:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                net[wire] = f"n_{clean(name)}{suffix}"

    def node(wire, where):
        if isinstance(wire, str):
            raise NetlistError(f"{where} is tied to constant {wire}; map ties to cells")
        return net.setdefault(wire, f"n{wire}")

    # loads of every net, to find dangling ties
    loads = {}
    for info in cells.values():
        for pin, wires in info.get("connections", {}).items():
            if info.get("port_directions", {}).get(pin) != "output":
                for wire in wires:
                    loads[wire] = loads.get(wire, 0) + 1
    for port, rtl, bit, buffer in ports:
        wire = rtl_ports[rtl]["bits"][bit]
        loads[wire] = loads.get(wire, 0) + 1

    lines = list(header)
    names = [port for port, *_ in ports] + ["VDD", "VSS"]
    lines.append(f".subckt {subckt} " + " ".join(names[:7]))
    for start in range(7, len(names), 10):
        lines.append("+ " + " ".join(names[start:start + 10]))
    lines.append("")

    for port, rtl, bit, buffer in ports:
        if buffer == "in":
            wire = rtl_ports[rtl]["bits"][bit]
            lines.append(instance(f"xin_{port.lower()}", INPUT_CELL, cell_pins,
                                  {"A": port, "X": net[wire]}))

    for count, (name, info) in enumerate(cells.items(), start=1):
        kind = info.get("type", "")
        if kind not in cell_pins:
            raise NetlistError(f"cell {name} is of type {kind}, which the kit library lacks")
        connections = info.get("connections", {})
        if kind == TIE_CELL and not any(loads.get(w, 0) for ws in connections.values() for w in ws):
            raise NetlistError(f"tie cell {name} drives nothing")
        pins = {}
        for pin, wires in connections.items():
            if len(wires) != 1:
                raise NetlistError(f"cell {name} pin {pin} has {len(wires)} bits")
            pins[pin] = node(wires[0], f"cell {name} pin {pin}")
        for pin in cell_pins[kind]:
            if pin in pins or pin in POWER:
                continue
            if info.get("port_directions", {}).get(pin, "output") != "output" \
                    or kind != TIE_CELL:
                raise NetlistError(f"cell {name} ({kind}) leaves pin {pin} open")
            pins[pin] = f"nc{count}_{pin.lower()}"
        lines.append(instance(f"x{count}", kind, cell_pins, pins))

    for port, rtl, bit, buffer in ports:
        if buffer == "out":
            wire = rtl_ports[rtl]["bits"][bit]
            lines.append(instance(f"xo_{port.lower()}", OUTPUT_CELL, cell_pins,
                                  {"A": net[wire], "X": port}))

    lines.append("")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def instance(name, kind, cell_pins, pins):
    if kind not in cell_pins:
        raise NetlistError(f"the kit library lacks {kind}")
    order = cell_pins[kind]
    unknown = sorted(set(pins) - set(order))
    if unknown:
        raise NetlistError(f"{name} ({kind}) has no pin {', '.join(unknown)}")
    nodes = [POWER[pin] if pin in POWER and pin not in pins else pins.get(pin) for pin in order]
    if None in nodes:
        missing = order[nodes.index(None)]
        raise NetlistError(f"{name} ({kind}) leaves pin {missing} open")
    return " ".join([name] + nodes + [kind])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("cells")
    parser.add_argument("--top", default="sar_logic")
    parser.add_argument("--subckt", default="sar_logic_hd")
    parser.add_argument("--generator", default="synth/spice_netlist.py")
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            design = json.load(handle)
        with open(args.cells) as handle:
            cell_pins = read_cell_pins(handle.read())
        header = [
            f"* Generated by {args.generator} from rtl/{args.top}.sv; do not edit.",
            "* " + "=" * 76,
            f"* {args.subckt}.spice{' ' * max(1, 21 - len(args.subckt))}SAR logic as sky130_fd_sc_hd cells",
            "* " + "=" * 76,
            "",
        ]
        text = write_netlist(design, cell_pins, args.top, args.subckt, sar_ports(), header)
    except (OSError, json.JSONDecodeError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
