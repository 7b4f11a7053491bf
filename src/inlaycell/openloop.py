import csv
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx
import numpy as np

from inlaycell import rules, spice
from inlaycell.errors import Stop, read_text
from inlaycell.netlist import SUPPLIES, logical_lines, number

STEPS = 600                  # DC sweep points over 0 to vdd, past the first
OCTAVES = 2                  # diode-load width scales from 1/4 to 4 times
STEPS_PER_OCTAVE = 10
RULES = Path("tests/cases/rules.json")
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SWEPT = "openloop_in"


@dataclass
class Figures:
    crossings: list
    t_peak_low: float
    t_peak_high: float
    t_valley: float
    depths: list = field(default_factory=list)    # greatest |Vout - Vin| between neighbouring crossings

    def holds(self):
        return (len(self.crossings) == 5 and self.t_peak_low > 1.0 and self.t_peak_high > 1.0
                and self.t_valley < 1.0)

    def margin(self):
        """The middle state's distance to its nearer unstable crossing in volts, or None without five crossings."""
        if len(self.crossings) != 5:
            return None
        below, middle, above = self.crossings[1:4]
        return min(middle - below, above - middle)

    def noise_margins(self):
        """(middle, outer): the least depth of Vout - Vin beside the middle state and beside OP1 and OP5.

        This is the DC error in the loop that would remove a state. None without five crossings.
        """
        if len(self.crossings) != 5 or len(self.depths) != 4:
            return None
        return min(self.depths[1], self.depths[2]), min(self.depths[0], self.depths[3])


@dataclass
class Mos:
    name: str
    nodes: list          # d g s b
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    cards: list          # tokens of every card inside, devices and parasitics alike
    path: str
    mos: list = field(default_factory=list)


@dataclass
class Loop:
    side: list           # the MOS of the side whose gates are swept
    other: list          # the MOS of the side that closes the loop
    fed_back: str        # the net that drove the swept gates, now the loop's output
    loads: list          # names of the diode-connected MOS in both sides


# CURVES

def crossings(vin, vout):
    """Vin at each zero of Vout - Vin, by linear interpolation between sweep points."""
    difference = np.asarray(vout) - np.asarray(vin)
    found = []
    for index in range(len(difference) - 1):
        a, b = difference[index], difference[index + 1]
        if a == 0.0:
            found.append(float(vin[index]))
        elif a * b < 0.0:
            found.append(float(vin[index] + (vin[index + 1] - vin[index]) * a / (a - b)))
    if difference[-1] == 0.0:
        found.append(float(vin[-1]))
    return found


def figures(vin, vout, vdd, steps=STEPS):
    """Crossings, the peak of T on each side of the middle crossing, and the least T between the peaks.

    The middle crossing splits the sweep; with an even count or none, the middle of the sweep does.
    A sweep that holds a NaN, stops short of 0 or vdd, or has a point missing stops.
    """
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.ndim != 1:
        raise Stop("openloop: Vin and Vout are not two curves of one length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise Stop("openloop: the sweep holds a NaN or an infinity")
    step = vdd / steps
    if len(vin) != steps + 1 or abs(vin[0]) > step / 2 or abs(vin[-1] - vdd) > step / 2:
        raise Stop(f"openloop: the sweep has {len(vin)} points from {vin[0]:g} to {vin[-1]:g} V; "
                   f"{steps + 1} from 0 to {vdd:g} V were asked for")
    if np.any(np.diff(vin) <= 0):
        raise Stop("openloop: Vin does not rise at every sweep point")

    found = crossings(vin, vout)
    split = found[len(found) // 2] if len(found) % 2 else vdd / 2
    gain = np.gradient(vout, vin)
    low = np.flatnonzero(vin < split)
    high = np.flatnonzero(vin >= split)
    if not len(low) or not len(high):
        raise Stop(f"openloop: the middle crossing at {split:g} V leaves no sweep on one side")
    at_low = low[np.argmax(gain[low])]
    at_high = high[np.argmax(gain[high])]
    difference = np.abs(vout - vin)
    depths = []
    for left, right in zip(found, found[1:]):
        between = difference[(vin > left) & (vin < right)]
        depths.append(float(between.max()) if len(between) else 0.0)
    return Figures(found, float(gain[at_low]), float(gain[at_high]),
                   float(np.min(gain[at_low:at_high + 1])), depths)


# NETLIST

def read_subckt(path):
    """The one .subckt of a schematic or extracted netlist, with its MOS found by model name."""
    text = read_text(path, "netlist")
    cell = None
    for line, card in logical_lines(text, str(path)):
        tokens = re.sub(r"\s*=\s*", "=", card).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise Stop(f"{path}:{line}: a second .subckt; openloop reads a flat cell")
            cell = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t], [], str(path))
        elif keyword == ".ends":
            break
        elif cell is not None and not keyword.startswith("*"):
            cell.cards.append(tokens)
            mos = mos_card(tokens)
            if mos:
                cell.mos.append(mos)
    if cell is None:
        raise Stop(f"{path}: no .subckt")
    if not cell.mos:
        raise Stop(f"{path}: {cell.name} holds no MOS")
    return cell


def mos_card(tokens):
    if tokens[0][0].lower() not in "xm":
        return None
    positional = [t for t in tokens[1:] if "=" not in t]
    if len(positional) != 5 or positional[-1].lower() not in MOS_MODELS:
        return None
    params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
    return Mos(tokens[0], positional[:4], positional[-1].lower(), params)


def is_supply(net):
    return net.upper() in SUPPLIES


def find_loop(cell):
    """The cross-coupled pair: two channel-connected groups whose nets drive each other's gates.

    The group that sorts first by its nets is the side whose gates are swept.
    """
    channels = nx.Graph()
    for mos in cell.mos:
        d, g, s, b = mos.nodes
        channels.add_node(mos.name)
        for net in (d, s):
            if not is_supply(net):
                channels.add_edge(mos.name, "net:" + net)
    groups = {}
    for index, component in enumerate(nx.connected_components(channels)):
        for node in component:
            groups[node] = index

    drives = nx.DiGraph()
    for mos in cell.mos:
        gate = mos.nodes[1]
        if not is_supply(gate) and "net:" + gate in groups:
            source, target = groups["net:" + gate], groups[mos.name]
            if source != target:
                drives.add_edge(source, target)
    cycles = sorted(sorted(c) for c in nx.simple_cycles(drives))
    if not cycles:
        raise Stop(f"{cell.path}: {cell.name} has no cross-coupled loop")
    if len(cycles) > 1 or len(cycles[0]) != 2:
        raise Stop(f"{cell.path}: {cell.name} has loops through groups {cycles}; openloop breaks one pair")

    def members(group):
        return [m for m in cell.mos if groups[m.name] == group]

    def nets(group):
        return sorted(n[4:] for n, g in groups.items() if g == group and n.startswith("net:"))

    first, second = sorted(cycles[0], key=nets)
    side, other = members(first), members(second)
    fed = sorted({m.nodes[1] for m in side if m.nodes[1] in nets(second)})
    if len(fed) != 1:
        raise Stop(f"{cell.path}: side {nets(first)} takes {len(fed)} nets from the other side; one was expected")
    loads = [m.name for m in side + other if m.nodes[1] in (m.nodes[0], m.nodes[2])]
    if not loads:
        raise Stop(f"{cell.path}: {cell.name}'s loop has no diode-connected load to scale")
    return Loop(side, other, fed[0], loads)


def held_low(cell):
    """Ports that only reach gates (R and S on the latch); they are held at 0."""
    channel = {net for mos in cell.mos for net in (mos.nodes[0], mos.nodes[2])}
    return [port for port in cell.ports if not is_supply(port) and port not in channel]


def scaled(value, factor):
    figure = number(value)
    if figure is None:
        raise Stop(f"openloop: cannot scale '{value}'")
    return f"{figure * factor:.6g}"


def open_subckt(cell, loop, scale):
    """The cell's text with the swept side's fed-back gates on a new port, and its loads scaled.

    Each moved gate leaves a replica on the fed-back net, its drain tied to its source, because the
    gate current of a long device shifts a node held in subthreshold by several mV.
    """
    side = {m.name for m in loop.side}
    loads = set(loop.loads)
    changed = {m.name: m for m in cell.mos if m.name in side or m.name in loads}
    lines = [f".subckt {cell.name}_open {' '.join(cell.ports)} {SWEPT}"]
    replicas = []
    for tokens in cell.cards:
        mos = changed.get(tokens[0])
        if mos:
            nodes = list(mos.nodes)
            params = dict(mos.params)
            if mos.name in side and nodes[1] == loop.fed_back:
                nodes[1] = SWEPT
                drain, gate, source, body = mos.nodes
                replicas.append(" ".join([f"{mos.name}_gate", source, gate, source, body, mos.model]
                                         + [f"{k}={v}" for k, v in params.items()]))
            if mos.name in loads:
                for key in ("w", "ad", "as"):
                    if key in params:
                        params[key] = scaled(params[key], scale)
            tokens = [mos.name, *nodes, mos.model] + [f"{k}={v}" for k, v in params.items()]
        lines.append(" ".join(tokens))
    lines += replicas
    lines.append(f".ends {cell.name}_open")
    return "\n".join(lines)


def deck(cell, loop, scale, vdd, header, steps=STEPS):
    nodes = ["0" if port.upper() == "VSS" else port.lower() for port in cell.ports]
    probe = loop.fed_back.lower() if loop.fed_back in cell.ports else f"xdut.{loop.fed_back.lower()}"
    sources = [f"vsupply vdd 0 {vdd:g}", f"vin {SWEPT} 0 0"]
    sources += [f"v{port.lower()} {port.lower()} 0 0" for port in held_low(cell)]
    return "\n".join([
        f"openloop {cell.name} scale {scale:.4f}",
        header,
        open_subckt(cell, loop, scale),
        *sources,
        f"xdut {' '.join(nodes)} {SWEPT} {cell.name}_open",
        ".control",
        f"dc vin 0 {vdd:g} {vdd / steps:.6g}",
        f"wrdata openloop.txt v({probe})",
        ".endc",
    ])


def grid(cell, loop, least):
    """Scales of the loads' width, STEPS_PER_OCTAVE to an octave, none below the least width (um)."""
    narrowest = min(number(m.params["w"]) for m in cell.mos if m.name in loop.loads) * 1e6
    if narrowest < least * (1 - 1e-9):
        raise Stop(f"openloop {cell.name}: a load is {narrowest:g} um wide, under Act.a ({least:g} um)")
    last = OCTAVES * STEPS_PER_OCTAVE
    points = [2.0 ** (k / STEPS_PER_OCTAVE) for k in range(-last, last + 1)]
    return [p for p in points if p * narrowest >= least * (1 - 1e-9)]


def least_width(path=RULES):
    return rules.load(path)["Act.a"]


def window(results, names, scales):
    """Least and greatest scale of the run of grid scales, around scale 1, where every named point holds.

    results maps (point name, scale) to Figures, as walk() leaves them. Returns None when scale 1 fails.
    """
    def holds(scale):
        missing = [name for name in names if (name, scale) not in results]
        if missing:
            raise Stop(f"openloop: {missing[0]} has no sweep at scale {scale:.4f}")
        return all(results[name, scale].holds() for name in names)

    if 1.0 not in scales:
        raise Stop("openloop: the scale grid has no scale 1")
    centre = scales.index(1.0)
    if not holds(1.0):
        return None
    low = high = centre
    while low > 0 and holds(scales[low - 1]):
        low -= 1
    while high < len(scales) - 1 and holds(scales[high + 1]):
        high += 1
    return scales[low], scales[high]


def walk(scales, names, groups, measure):
    """Figures of every named point at scale 1, then outwards one grid scale a step on each side.

    A step sweeps only the points of the groups that have held on that side so far. A window is the
    contiguous run around scale 1, so it cannot reach past a group's first failing scale, and window() on
    these results gives what the full grid would for any group or union of groups. measure takes a list
    of (point name, scale) and returns their Figures in order. Returns {(point name, scale): Figures}.
    """
    if 1.0 not in scales:
        raise Stop("openloop: the scale grid has no scale 1")
    centre = scales.index(1.0)
    asked = [(name, 1.0) for name in dict.fromkeys([*names, *(name for group in groups for name in group)])]
    results = dict(zip(asked, measure(asked)))
    holding = {(index, side) for index, group in enumerate(groups) for side in (-1, 1)
               if all(results[name, 1.0].holds() for name in group)}

    for step in range(1, len(scales)):
        reach = {}
        for index, side in sorted(holding):
            position = centre + side * step
            if 0 <= position < len(scales):
                reach[index, side] = scales[position]
        if not reach:
            break
        asked = [pair for pair in dict.fromkeys((name, scale) for (index, _), scale in reach.items()
                                                for name in groups[index]) if pair not in results]
        results.update(zip(asked, measure(asked)))
        holding = {(index, side) for (index, side), scale in reach.items()
                   if all(results[name, scale].holds() for name in groups[index])}
    return results


# POINTS

def numbers(text, option):
    """A comma-separated list of numbers from the command line, or None where the option is not given."""
    if text is None:
        return None
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        values = None
    if not values or not all(math.isfinite(value) for value in values):
        raise Stop(f"{option} {text}: not a list of numbers such as 1.08,1.2,1.32")
    return values


def plan(corner_names=None, config=None, vdd=None, temp=None, root="."):
    """The nominal corners, the points to sweep, and a line that says where the points came from.

    Corners come from config, else from the locked limits file. Supplies and temperatures given on the
    command line take the place of those on the configuration's openloop rows.
    """
    source = config or Path(root) / spice.LIMITS
    found = spice.configuration(source, root)
    if corner_names is None:
        names = list(found.corners) if config else ["tt", "ss"]
    else:
        names = [name for name in corner_names.split(",") if name]
    corners = spice.choose(found, names, source)

    grid = spice.grid_of(found, "openloop") if config else {}
    axes = []
    for key, option, unit, text in (("vdd", "--vdd", "V", vdd), ("temp", "--temp", "C", temp)):
        values = numbers(text, option)
        origin = option
        if values is None and key in grid:
            values, origin = grid[key], str(config)
        if values is None:
            axes.append((None, f"each corner's own {key}"))
        else:
            axes.append((values, f"{key} {', '.join(f'{v:g}' for v in values)} {unit} ({origin})"))
    (vdds, vdd_text), (temps, temp_text) = axes
    points = spice.points(corners, vdds, temps)
    text = f"{len(points)} points, corners {', '.join(c.name for c in corners)} at {vdd_text} and {temp_text}"
    return corners, points, text


# RUNS

def netlist_for(cir, schematic=False):
    """The extracted netlist when the cell is drawn, else the schematic, and which it is."""
    cir = Path(cir)
    name = cir.stem
    if schematic:
        return cir, "schematic"
    extracted = Path("build/extracted") / f"{name}.spice"
    if extracted.is_file():
        return extracted, "extracted"
    if not (Path("build/gds") / f"{name}.gds").is_file():
        return cir, "schematic"
    done = subprocess.run(["signoff", "extract", "signoff/inlaycell.toml", name],
                          capture_output=True, text=True)
    if done.returncode != 0 or not extracted.is_file():
        raise Stop(f"signoff extract {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return extracted, "extracted"


def sweep(cell, loop, requests, headers, folder, workers=None):
    """The open loop's (Vin, Vout) for each (point, scale) asked for, one ngspice run each."""
    jobs = []
    for point, scale in requests:
        name = f"{point.name}_{scale:.4f}".replace(".", "p")
        jobs.append(spice.Run(name, deck(cell, loop, scale, point.vdd, headers[point.name]), ["openloop.txt"]))
    outputs = spice.run_all(jobs, folder, f"openloop {cell.name}", workers=workers)
    curves = []
    for (point, scale), output in zip(requests, outputs):
        data = output["openloop.txt"]
        if data.shape[1] < 2:
            raise Stop(f"openloop {cell.name}: {point.name} scale {scale:.4f} wrote {data.shape[1]} columns")
        curves.append((data[:, 0], data[:, 1]))
    return curves


def measurer(cell, loop, points, headers, folder, workers=None, kept=None):
    """A measure for walk() that sweeps each (point name, scale) and keeps the curves at scale 1 in kept."""
    def measure(requests):
        found = []
        curves = sweep(cell, loop, [(points[name], scale) for name, scale in requests], headers, folder, workers)
        for (name, scale), (vin, vout) in zip(requests, curves):
            if scale == 1.0 and kept is not None:
                kept[name] = (vin, vout)
            found.append(figures(vin, vout, points[name].vdd))
        return found
    return measure


# REPORTS

def summary(found):
    margin = found.margin()
    return (f"{len(found.crossings)} crossings at {', '.join(f'{x:.3f}' for x in found.crossings)} V; "
            f"T peaks {found.t_peak_low:.3f} and {found.t_peak_high:.3f}, valley {found.t_valley:.3f}; "
            f"margin {'failed' if margin is None else f'{margin:.3f} V'}")


def table(points, found):
    """One line a point, in columns padded to their widest entry."""
    rows = [["point", "process", "vdd (V)", "temp (C)", "crossings (V)", "T low", "T high", "valley",
             "margin (V)", "noise middle, outer (mV)", "holds"]]
    for point, figures in zip(points, found):
        margin, noise = figures.margin(), figures.noise_margins()
        rows.append([point.name, point.process, f"{point.vdd:g}", f"{point.temp:g}",
                     f"{len(figures.crossings)}: " + " ".join(f"{x:.3f}" for x in figures.crossings),
                     f"{figures.t_peak_low:.3f}", f"{figures.t_peak_high:.3f}", f"{figures.t_valley:.3f}",
                     "failed" if margin is None else f"{margin:.3f}",
                     "failed" if noise is None else f"{noise[0] * 1e3:.1f}, {noise[1] * 1e3:.1f}",
                     "yes" if figures.holds() else "no"])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(entry.ljust(width) for entry, width in zip(row, widths)).rstrip() for row in rows]


def write_points(path, points, found):
    """The points as CSV, with a column for each crossing up to the most that any point has."""
    count = max([5] + [len(figures.crossings) for figures in found])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as stream:
        writer = csv.writer(stream)
        writer.writerow(["point", "process", "vdd", "temp", "crossings",
                         *(f"crossing_{k}_v" for k in range(1, count + 1)),
                         "t_peak_low", "t_peak_high", "t_valley", "margin_v", "noise_middle_v", "noise_outer_v",
                         "holds"])
        for point, figures in zip(points, found):
            margin, noise = figures.margin(), figures.noise_margins()
            voltages = [f"{x:.6g}" for x in figures.crossings]
            writer.writerow([point.name, point.process, f"{point.vdd:g}", f"{point.temp:g}", len(figures.crossings),
                             *voltages, *[""] * (count - len(voltages)),
                             f"{figures.t_peak_low:.6g}", f"{figures.t_peak_high:.6g}", f"{figures.t_valley:.6g}",
                             "" if margin is None else f"{margin:.6g}",
                             *(["", ""] if noise is None else [f"{value:.6g}" for value in noise]),
                             "yes" if figures.holds() else "no"])


def describe(span, scales):
    if span is None:
        return "no window; the four conditions fail at scale 1"
    edges = [s for s in span if s in (scales[0], scales[-1])]
    note = " (a grid edge; the window may be wider)" if edges else ""
    return f"window {span[0]:.3f} to {span[1]:.3f} of the loads' width, ratio {span[1] / span[0]:.3f}{note}"


def plot(path, vin, vout, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gain = np.gradient(vout, vin)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 6))
    upper.plot(vin, vout - vin)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("Vout - Vin (V)")
    upper.set_title(title)
    lower.plot(vin, gain)
    lower.axhline(1, color="grey", linewidth=0.5)
    lower.set_ylabel("T = dVout/dVin")
    lower.set_xlabel("Vin (V)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def run(args):
    if args.signoff:
        return run_signoff(args.no_window)
    path, kind = netlist_for(args.netlist, args.schematic)
    cell = read_subckt(path)
    loop = find_loop(cell)
    corners, points, text = plan(args.corner, args.config, args.vdd, args.temp)
    if args.schematic:
        print(f"openloop {cell.name}: schematic {path}, as asked")
    elif kind == "schematic":
        print(f"openloop {cell.name}: no layout yet, so this runs on the schematic {path}")
    else:
        print(f"openloop {cell.name}: extracted netlist {path}")
    print(f"openloop {cell.name}: swept side {sorted(m.name for m in loop.side)}, "
          f"loop output {loop.fed_back}, loads {loop.loads}")
    print(f"openloop {cell.name}: {text}")

    # a nominal corner that is also a point is swept once
    nominal = {}
    for corner in corners:
        values = (corner.process, corner.res, corner.vdd, corner.temp)
        same = [p for p in points if (p.process, p.res, p.vdd, p.temp) == values]
        nominal[corner.name] = same[0] if same else corner
    swept = {p.name: p for p in [*points, *nominal.values()]}

    # scale 1 at every point, and further scales only while a window can still grow
    scales = [1.0] if args.no_window else grid(cell, loop, least_width(args.rules))
    centres = list(dict.fromkeys(p.name for p in nominal.values()))
    groups = [] if args.no_window else [*([name] for name in centres), [p.name for p in points]]
    headers = {name: spice.header(point) for name, point in swept.items()}
    kept = {}
    measure = measurer(cell, loop, swept, headers, Path(args.out) / "runs" / cell.name, kept=kept)
    results = walk(scales, list(swept), groups, measure)

    # points
    found = [results[p.name, 1.0] for p in points]
    for line in table(points, found):
        print(line)
    listing = Path(args.out) / cell.name / "points.csv"
    write_points(listing, points, found)
    margins = [(f.margin(), p.name, len(f.crossings)) for p, f in zip(points, found)]
    failed = [entry for entry in margins if entry[0] is None]
    if failed:
        print(f"openloop {cell.name}: least margin failed at {failed[0][1]} ({failed[0][2]} crossings), "
              f"and at {len(failed)} of {len(points)} points in all")
    else:
        least = min(margins)
        print(f"openloop {cell.name}: least margin {least[0]:.3f} V at {least[1]}")
        for index, side in enumerate(("middle", "outer")):
            depth, name = min((f.noise_margins()[index], p.name) for p, f in zip(points, found))
            print(f"openloop {cell.name}: least {side} noise margin {depth * 1e3:.1f} mV at {name}")
    held = sum(f.holds() for f in found)
    print(f"openloop {cell.name}: {held} of {len(points)} points hold at scale 1; table {listing}")

    # nominal corners
    for corner in corners:
        point = nominal[corner.name]
        picture = Path(args.out) / cell.name / f"{corner.name}.png"
        plot(picture, *kept[point.name], f"{cell.name}, {corner.name}, {kind}")
        if point is corner and points != corners:
            print(f"openloop {cell.name} {corner.name} ({corner.vdd:g} V, {corner.temp:g} C, off the grid): "
                  f"{summary(results[corner.name, 1.0])}")
        where = "" if args.no_window else describe(window(results, [point.name], scales), scales) + "; "
        print(f"openloop {cell.name} {corner.name}: {where}plot {picture}")

    # windows
    if not args.no_window:
        print(f"openloop {cell.name}: {describe(window(results, centres, scales), scales)} "
              f"at {', '.join(c.name for c in corners)}")
        if points != corners:
            span = window(results, [p.name for p in points], scales)
            print(f"openloop {cell.name} over all {len(points)} points: {describe(span, scales)}")
        print(f"openloop {cell.name}: {len(results)} of {len(swept) * len(scales)} sweeps of the full scale grid run")
    everything = [results[name, 1.0] for name in swept]
    return 0 if all(f.holds() for f in everything) else 1


def run_signoff(no_window=False):
    """One point under signoff: the figures of the limits' rows, as 'name = number', on one worker."""
    try:
        path = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        corner_name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise Stop(f"openloop --signoff: ${error.args[0]} is not set") from None
    cell = read_subckt(path)
    loop = find_loop(cell)
    corner = spice.Corner(corner_name, os.environ.get("SIGNOFF_PROCESS", ""), vdd,
                          float(os.environ.get("SIGNOFF_TEMP", "nan")))

    scales = [1.0] if no_window else grid(cell, loop, least_width())

    # signoff hands a command one core
    measure = measurer(cell, loop, {corner_name: corner}, {corner_name: f".include '{header.resolve()}'"},
                       folder / "openloop", workers=1)
    results = walk(scales, [corner_name], [] if no_window else [[corner_name]], measure)

    found = results[corner_name, 1.0]
    margin = found.margin()
    print(f"crossings = {len(found.crossings)}")
    print(f"t_peak_low = {found.t_peak_low:.4f}")
    print(f"t_peak_high = {found.t_peak_high:.4f}")
    print(f"t_valley = {found.t_valley:.4f}")
    # Without five crossings the margin is printed as 0, so a positive min fails it. The crossings row
    # fails such a point in any case.
    print(f"margin_v = {0.0 if margin is None else margin:.4f}")
    noise = found.noise_margins() or (0.0, 0.0)
    print(f"noise_middle_v = {noise[0]:.5f}")
    print(f"noise_outer_v = {noise[1]:.5f}")
    if not no_window:
        span = window(results, [corner_name], scales)
        print(f"window_ratio = {0.0 if span is None else span[1] / span[0]:.4f}")
    return 0
