import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def kit_pin_orders(path):
    orders = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_").lower()


def net_names(module, ports):
    names = {}
    for port in ports:
        bits = module["ports"][port]["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}_{index}"

    # public wires next, shortest name first
    wires = sorted(
        (item for item in module["netnames"].items() if not item[1]["hide_name"]),
        key=lambda item: (len(item[0]), item[0]),
    )
    for wire, info in wires:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(wire if len(bits) == 1 else f"{wire}_{index}")

    used = set(names.values())
    if len(used) != len(names):
        sys.exit("write_spice: two nets map to one SPICE name")
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port order of the subcircuit")
    args = parser.parse_args()

    with open(args.netlist) as source:
        module = json.load(source)["modules"][args.top]
    ports = args.ports.split()
    if set(ports) != set(module["ports"]):
        sys.exit(f"write_spice: ports {sorted(module['ports'])} differ from --ports")

    orders = kit_pin_orders(args.kit)
    names = net_names(module, ports)

    def node(bit):
        if not isinstance(bit, int):
            sys.exit(f"write_spice: constant {bit!r} left in the netlist, map it to a tie cell")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    lines = [f".subckt {args.top} vdd vss " + " ".join(names[module['ports'][p]['bits'][0]] for p in ports)]
    count = 0
    for cell, info in module["cells"].items():
        kind = info["type"]
        if kind not in orders:
            sys.exit(f"write_spice: {kind} is not a kit cell")
        if info.get("hide_name", cell.startswith("$")):
            count += 1
            instance = f"xu{count}"
        else:
            instance = "x" + spice_name(cell)
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in info["connections"]:
                pins.append(node(info["connections"][pin][0]))
            else:
                pins.append(f"{instance}_{pin.lower()}_open")
        lines.append(f"{instance} {' '.join(pins)} {kind}")
    lines.append(".ends")

    with open(args.output, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
