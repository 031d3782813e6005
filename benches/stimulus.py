"""Clock, enable and sequencer-level sources of the benches, with their breakpoint combs.

Every corner of a PWL source is a breakpoint, at which ngspice drops to first order and
restarts with at most a tenth of the gap to the next corner, so that no step reaches across
an edge from a far point. Each corner costs about four timepoints whatever the gap, so the
clock comb puts corners only in the spans after each clock edge where the circuit switches,
and the level comb puts them densely after every level edge. Both carry 0 V into a resistor
and load nothing else.
"""

import sys
from pathlib import Path

PERIOD = 1e-6
FIRST_RISE = 0.25e-6
HIGH = 499e-9
EDGE = 1e-9
CLOCK_SOURCE_OHMS = 100
CLOCK_LOAD = "50f"
LEVEL_SOURCE_OHMS = "1k"

EVENT_WINDOW = 100e-9

# (from, to, corner spacing) after each clk edge: clk, ph1, ph2 and latch; the comparator decision
# (up to 4 ns at ss_cold); the delayed phases and the output register, 11 to 29.4 ns after clk
# over the four corners
CLOCK_SPANS = ((0, 3e-9, 0.2e-9), (3e-9, 5e-9, 0.5e-9), (9e-9, 32e-9, 1e-9))

# (from, to, corner spacing) after t = 0 and after each level edge
EVENT_SPANS = ((0, 3e-9, 0.1e-9), (3e-9, EVENT_WINDOW, 0.5e-9))

# net: (level before the first edge, [(edge time, level after it[, ramp]), ...][, source ohms])
BENCHES = {
    "whole": {"enable": (0, [(1e-6, 1)])},
    "powerdown": {"enable": (0, [])},
    "startup": {
        "enable_a": (0, [(0.3e-6, 1), (24e-6, 0), (24.051e-6, 1)]),
        "enable_b": (0, [(0.8e-6, 1)]),
    },
    "outputs": {
        "enable": (0, [(0.3e-6, 1)]),
        "reset_in": (0, [(7.2505e-6, 1)]),
        "ready_in": (1, [(15.2505e-6, 0)]),
    },
    "stage": {
        "pd": (1, [(0.4e-6, 0)]),
        "bias_en": (0, [(0.5e-6, 1)]),
        "bias_en_b": (1, [(0.5e-6, 0)]),
        "reset": (1, [(6.1e-6, 0)]),
        "cmfb_init": (1, [(6.1e-6, 0)]),
        "cmfb_init_b": (0, [(6.1e-6, 1)]),
    },
    "clockgen": {
        "pd": (0, [(6e-6, 1)]),
        "reset": (1, [(1.5005e-6, 0), (6e-6, 1)]),
    },
    "comparator": {
        "pd": (0, []),
        "reset": (1, [(0.5005e-6, 0)]),
        "ready": (0, [(2.5005e-6, 1)]),
    },
    "powerctl": {
        "enable": (0, [(20e-6, 1), (40e-6, 0), (40.05e-6, 1)]),
        "bias_req": (0, [(22e-6, 1)], "10k"),
        "cmfb_req": (0, [(24e-6, 1), (27e-6, 0)], "10k"),
        "ready_req": (0, [(35e-6, 1)], "10k"),
        "reset_in": (0, [(27e-6, 1), (40e-6, 0)]),
    },
}

# rails driven without a source impedance, in the same form
RAILS = {
    "stage": {"vdd_sw": (0, [(0.4e-6, 1, 10e-9)])},
    "clockgen": {"vdd_sw": (1, [(6e-6, 0, 0.5e-6)])},
}

# first rise of clk where it is not FIRST_RISE; None for a bench with no clock
CLOCK_START = {"clockgen": 0.5e-6, "comparator": 0.5e-6, "powerctl": None}


def seconds(value):
    return f"{value * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


def volts(level):
    return "{vdd}" if level else "0"


def spans(starts, table):
    """Breakpoints after each of starts over each (from, to, spacing) of table, in time order."""
    corners = set()
    for start in starts:
        for begin, end, step in table:
            count = round((end - begin) / step)
            corners.update(round((start + begin + index * step) * 1e15) for index in range(count + 1))
    return [point * 1e-15 for point in sorted(corners)]


def clock_edges(first_rise):
    """Starts of the rising and falling clk edges within one period."""
    return [first_rise, first_rise + EDGE + HIGH]


def clock_comb(first_rise):
    """One clock period of breakpoints, from a quiet point before the rising edge, repeated with r=."""
    start = first_rise - 0.2 * PERIOD
    corners = [0.0, start] + spans(clock_edges(first_rise), CLOCK_SPANS) + [start + PERIOD]
    return corners, start


def level_events(*tables):
    times = [0.0]
    for table in tables:
        for spec in table.values():
            times += [edge[0] for edge in spec[1]]
    return sorted(set(times))


def pwl(points):
    return " ".join(f"{seconds(time)} {value}" for time, value in points)


def level_points(net, initial, edges):
    points = [(0.0, volts(initial))]
    level = initial
    for time, after, *ramp in edges:
        if not time > points[-1][0]:
            raise ValueError(f"{net}: edge at {time} is not after the one before")
        points += [(time, volts(level)), (time + (ramp[0] if ramp else EDGE), volts(after))]
        level = after
    return points


def level_source(net, initial, edges, ohms=LEVEL_SOURCE_OHMS):
    value = f"pwl({pwl(level_points(net, initial, edges))})" if edges else volts(initial)
    return [f"v{net} {net}_source 0 {value}", f"r{net} {net}_source {net} {ohms}"]


def rail_source(net, initial, edges):
    value = f"pwl({pwl(level_points(net, initial, edges))})" if edges else volts(initial)
    return [f"v{net} {net} 0 {value}"]


def deck_text(name):
    if name not in BENCHES:
        raise KeyError(f"no stimulus named {name}; known: {', '.join(BENCHES)}")
    levels, rails = BENCHES[name], RAILS.get(name, {})
    first_rise = CLOCK_START.get(name, FIRST_RISE)
    lines = [f"* {name} stimulus, generated by benches/stimulus.py from its tables", ""]

    if first_rise is not None:
        lines += ["* clock, high in phase 1",
                  f"vclk clk_source 0 pulse(0 {{vdd}} {seconds(first_rise)} {seconds(EDGE)} {seconds(EDGE)} "
                  f"{seconds(HIGH)} {seconds(PERIOD)})",
                  f"rclk clk_source clk {CLOCK_SOURCE_OHMS}",
                  f"xcclk clk 0 cparasitic c={CLOCK_LOAD}", ""]

    if levels:
        lines.append("* levels")
        for net, spec in levels.items():
            lines += level_source(net, *spec)
        lines.append("")
    if rails:
        lines.append("* rails")
        for net, spec in rails.items():
            lines += rail_source(net, *spec)
        lines.append("")

    lines.append("* breakpoint combs after every clock edge and every level edge")
    if first_rise is not None:
        corners, repeat = clock_comb(first_rise)
        lines += [f"vcomb comb 0 pwl({pwl((time, 0) for time in corners)}) r={seconds(repeat)}", "rcomb comb 0 1k"]
    lines += [f"vcomb_events comb_events 0 pwl({pwl((time, 0) for time in spans(level_events(levels, rails), EVENT_SPANS))})",
              "rcomb_events comb_events 0 1k", ""]
    return "\n".join(wrap(line) for line in lines)


def wrap(line, width=100):
    """SPICE continuation lines for long source cards."""
    if len(line) <= width:
        return line
    words, out, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 benches/stimulus.py NAME OUTPUT", file=sys.stderr)
        return 2
    name, output = argv
    try:
        text = deck_text(name)
    except (KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
