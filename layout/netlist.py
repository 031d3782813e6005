"""Magic's flat extraction of a cell as the netlist the benches simulate (python3 layout/netlist.py SCHEMATIC EXTRACTED OUTPUT)."""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPS = ("cap_cmim",)
SUBSTRATE = ("sub", "VSUBS", "0", "gnd")
NUMBER = re.compile(r"^([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class BadNetlist(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower()[:1] not in SCALE:
        raise BadNetlist(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()[:1]]


def cards(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BadNetlist("continuation with no card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text):
    """Name, ports and device cards of the first subcircuit."""
    found = None
    for card in cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and found is None:
            found = (words[1], words[2:], [])
        elif head == ".ends" and found is not None:
            return found
        elif found is not None:
            found[2].append(card)
    raise BadNetlist("no complete subcircuit")


def device(card):
    words = card.split()
    letter = words[0][0].lower()
    if letter == "c":
        if len(words) != 4:
            raise BadNetlist(f"garbled capacitor: {card}")
        return {"kind": "c", "name": words[0], "nets": words[1:3], "value": number(words[3])}
    if letter != "x":
        raise BadNetlist(f"unknown card: {card}")
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
        else:
            nets.append(word)
    model = nets.pop() if nets else ""
    terminals = 4 if model in MOS else 2 if model in CAPS else None
    if terminals is None:
        raise BadNetlist(f"model {model} not known: {card}")
    if len(nets) != terminals or "w" not in params or "l" not in params:
        raise BadNetlist(f"garbled device: {card}")
    params.setdefault("ng", 1)
    params.setdefault("m", 1)
    return {"kind": model, "name": words[0], "nets": nets, "params": params}


def clean(net):
    if net in SUBSTRATE:
        return "vss"
    return net.replace("#", "").replace(".", "_").replace("[", "_").replace("]", "")


def transistor_groups(transistors):
    """Parallel transistors (same model, length, gate, bulk and diffusion nets) as one group."""
    groups = defaultdict(list)
    for part in transistors:
        drain, gate, source, bulk = part["nets"]
        key = (part["kind"], round(part["params"]["l"] * 1e9), gate, bulk, tuple(sorted((drain, source))))
        groups[key].append(part)
    joined = []
    for (model, _, gate, bulk, (drain, source)), parts in groups.items():
        group = {"kind": model, "nets": [drain, gate, source, bulk], "l": parts[0]["params"]["l"],
                 "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "parts": parts}
        for part in parts:
            p = part["params"]
            group["w"] += p["w"] * p["m"]
            group["ng"] += round(p["ng"] * p["m"])
            flipped = part["nets"][0] != drain
            for side, opposite in (("d", "s"), ("s", "d")):
                read = opposite if flipped else side
                group["a" + side] += p.get("a" + read, 0.0) * p["m"]
                group["p" + side] += p.get("p" + read, 0.0) * p["m"]
        joined.append(group)
    return joined


def cap_groups(caps):
    return [{"kind": c["kind"], "nets": c["nets"], "l": c["params"]["l"], "w": c["params"]["w"], "ng": 1, "parts": [c]}
            for c in caps]


def same_size(a, b):
    return (a["kind"] == b["kind"] and a["ng"] == b["ng"]
            and abs(a["w"] / b["w"] - 1) < 0.01 and abs(a["l"] / b["l"] - 1) < 0.01)


def arrangements(group):
    nets = group["nets"]
    if group["kind"] in MOS:
        return [nets, [nets[2], nets[1], nets[0], nets[3]]]
    return [nets]


def fits(schematic_nets, drawn_nets, mapping, taken):
    new = {}
    for want, have in zip(schematic_nets, drawn_nets):
        known = mapping.get(want, new.get(want))
        if known is None:
            if have in taken or have in new.values():
                return None
            new[want] = have
        elif known != have:
            return None
    return new


def match(schematic, drawn, ports):
    """Binds schematic groups to drawn groups, growing the net map outward from the ports."""
    drawn_nets = {net for group in drawn for net in group["nets"]}
    schematic_nets = {net for group in schematic for net in group["nets"]}
    mapping = {net: net for net in set(ports) | (schematic_nets & drawn_nets)}
    taken = set(mapping.values())
    left = list(schematic)
    free = list(drawn)
    pairs = []
    while left:
        progress = False
        for group in list(left):
            options = []
            for candidate in free:
                if not same_size(group, candidate):
                    continue
                for nets in arrangements(candidate):
                    new = fits(group["nets"], nets, mapping, taken)
                    if new is not None:
                        options.append((candidate, nets, new))
            distinct = {tuple(nets) for _, nets, _ in options}
            if len(distinct) == 1:
                candidate, nets, new = options[0]
                mapping.update(new)
                taken.update(new.values())
                free.remove(candidate)
                left.remove(group)
                pairs.append((group, candidate))
                progress = True
            elif not options:
                raise BadNetlist(f"{group['parts'][0]['name']} ({group['kind']} on {' '.join(group['nets'])}) has no drawn device of its size and nets")
        if not progress:
            names = " ".join(group["parts"][0]["name"] for group in left)
            raise BadNetlist(f"devices with no unique drawn match: {names}")
    if free:
        extra = " ".join(f"{g['kind']} on {' '.join(g['nets'])}" for g in free)
        raise BadNetlist(f"drawn devices not in the schematic: {extra}")
    return pairs, mapping


def micro(value):
    return f"{value * 1e6:.6g}u"


def pico(value):
    return f"{value * 1e12:.6g}p"


def convert(schematic_text, extracted_text):
    name, ports, schematic_cards = subcircuit(schematic_text)
    _, drawn_ports, drawn_cards = subcircuit(extracted_text)
    missing = [port for port in ports if port not in drawn_ports]
    if missing:
        raise BadNetlist(f"ports not in the layout: {' '.join(missing)}")

    schematic = [item for item in map(device, schematic_cards) if item["kind"] != "c"]
    drawn = []
    parasitics = []
    for item in map(device, drawn_cards):
        item["nets"] = [clean(net) for net in item["nets"]]
        if item["kind"] == "c":
            parasitics.append(item)
        elif len(set(item["nets"])) > 1:
            drawn.append(item)

    def groups(items):
        return (transistor_groups([i for i in items if i["kind"] in MOS])
                + cap_groups([i for i in items if i["kind"] in CAPS]))

    pairs, drawn_name = match(groups(schematic), groups(drawn), ports)
    names = {drawn_net: net for net, drawn_net in drawn_name.items()}

    def net(drawn_net):
        return names.get(drawn_net, f"layout_{drawn_net}")

    lines = [f".subckt {name} {' '.join(ports)}"]
    for group, candidate in pairs:
        for part in group["parts"]:
            p = part["params"]
            nets = " ".join(part["nets"])
            if candidate["kind"] in CAPS:
                lines.append(f"{part['name']} {nets} {candidate['kind']} w={micro(p['w'])} l={micro(p['l'])}")
                continue
            share = p["w"] * p["m"] / group["w"]
            drain, source = ("d", "s") if drawn_name[part["nets"][0]] == candidate["nets"][0] else ("s", "d")
            lines.append(f"{part['name']} {nets} {candidate['kind']} w={micro(p['w'] * p['m'])} l={micro(p['l'])} "
                         f"ng={round(p['ng'] * p['m'])} ad={pico(candidate['a' + drain] * share)} "
                         f"as={pico(candidate['a' + source] * share)} pd={micro(candidate['p' + drain] * share)} "
                         f"ps={micro(candidate['p' + source] * share)}")
    for index, item in enumerate(parasitics):
        first, second = (net(n) for n in item["nets"])
        if first != second:
            lines.append(f"cpar{index} {first} {second} {item['value'] * 1e15:.5g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/netlist.py SCHEMATIC EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        text = convert(Path(argv[0]).read_text(), Path(argv[1]).read_text())
    except (OSError, BadNetlist) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(f"* extracted by Magic, written by layout/netlist.py\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
