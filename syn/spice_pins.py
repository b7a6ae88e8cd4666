#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_pins.py : reorder write_spice pins to the kit subcircuits
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

TOP = "isocan_seq"
PORTS = ["clk", "pd", "en", "fc", "ready"]
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


def kit_pin_orders(path):
    orders = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def yosys_pin_orders(path):
    modules = json.loads(Path(path).read_text())["modules"]
    return {name: list(module["ports"]) for name, module in modules.items()}


def net_name(net):
    # Bare numbers become named nets, and bus bits lose the dot, so that no
    # local node can read as ground or as a hierarchical path.
    if net.isdigit():
        return f"n{net}"
    return net.replace(".", "_")


# write_spice gives the pins of a cell in the sorted port order that Yosys
# reads from the Liberty, and leaves out the supplies. Each instance is
# rewritten in the pin order of the kit's subcircuit, supplies last.
def main(raw_path, out_path, json_path, kit_path):
    kit = kit_pin_orders(kit_path)
    yosys = yosys_pin_orders(json_path)

    body = []
    for line in Path(raw_path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue

        name, nets, cell = fields[0], fields[1:-1], fields[-1]
        if not cell.startswith("sg13g2_") or cell not in kit:
            sys.exit(f"{name}: {cell} is not a kit cell")
        if len(nets) != len(yosys[cell]):
            sys.exit(f"{name}: {len(nets)} nets for {cell}")

        by_pin = dict(zip(yosys[cell], (net_name(net) for net in nets)))
        for pin, net in by_pin.items():
            if net in SUPPLIES.values():
                sys.exit(f"{name}: pin {pin} tied straight to {net}")
        by_pin.update(SUPPLIES)
        body.append(" ".join([name, *(by_pin[pin] for pin in kit[cell]), cell]))

    rule = "* " + "-" * 76
    header = [
        rule,
        f"* {TOP}.sp : generated netlist, rebuilt by make",
        rule,
        "* Written by Yosys write_spice, pins reordered by syn/spice_pins.py.",
        "",
        f".subckt {TOP} {' '.join(PORTS)} {' '.join(SUPPLIES.values())}",
    ]
    Path(out_path).write_text("\n".join(header + body + [".ends", ""]))


if __name__ == "__main__":
    main(*sys.argv[1:])
