from dataclasses import dataclass, field

import numpy as np

from inlaycell.char import decks
from inlaycell.char.logic import when
from inlaycell.errors import Stop

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class Timing:
    pin: str
    output: str
    sense: str
    when: str                    # '' for the arc that covers every side state
    tables: dict                 # cell_rise, rise_transition, cell_fall, fall_transition: 7 x 7 in ns


@dataclass
class Power:
    pin: str
    output: str
    tables: dict                 # rise_power, fall_power: 7 x 7 in pJ


@dataclass
class Characterised:
    name: str
    corner: object
    area: float                  # um2
    kind: str                    # logic, latch, filler or tap
    functions: dict = field(default_factory=dict)
    inputs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)   # pin: (rise, fall) in pF
    leakage: list = field(default_factory=list)       # (when, pW)
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)
    statetable: str = ""         # a latch's table over R S : IQ1 IQ0
    pulse: dict = field(default_factory=dict)         # input: the least high pulse in ns


def point(results, k, row, where, drawn):
    """One table point of one row: delays and slews in ns, internal energies in pJ, input charges over vdd in pF.

    The energy of an output edge is the supply's charge over its window times vdd, less the load's C vdd^2
    where the supply charged the load, and less the leakage of the input states before and after the edge.
    drawn gives each state's supply current from the leakage run. The state before holds until the input
    crosses half vdd, and the state after from there to the window's end.
    """
    vdd = row.corner.vdd
    load = decks.LOADS[k] * 1e-12
    switching = 0.5 * row.ramp() * 1e-9
    window = row.half() * 1e-9
    first = "fall" if row.arc.sense == "negative_unate" else "rise"
    found = {}
    for edge, (delay, slew, charge, level, before) in (
            (first, ("d1", "s1", "e1", "v1", 0)),
            ("rise" if first == "fall" else "fall", ("d2", "s2", "e2", "v2", 1))):
        landed = results[f"{level}_{k}"]
        target = vdd if edge == "rise" else 0.0
        if abs(landed - target) > decks.RESIDUE * vdd:
            raise Stop(f"{where}: output {row.arc.output} of load {k} reads {landed:.4g} V at the end of its "
                       f"{edge} window, more than {decks.RESIDUE:g} of vdd from its rail; the window is too short")
        supply = -vdd * results[f"{charge}_{k}"]
        leak = -vdd * (current(drawn, row.state(before), where) * switching
                       + current(drawn, row.state(1 - before), where) * (window - switching))
        stored = load * vdd * vdd if edge == "rise" else 0.0
        found[f"cell_{edge}"] = results[f"{delay}_{k}"] * 1e9
        found[f"{edge}_transition"] = results[f"{slew}_{k}"] * 1e9
        found[f"{edge}_power"] = (supply - leak - stored) * 1e12
    # the input's charge: the source gives it on the input's rise and takes it back on its fall
    found["rise_capacitance"] = -results[f"q1_{k}"] / vdd * 1e12
    found["fall_capacitance"] = results[f"q2_{k}"] / vdd * 1e12
    for name, figure in found.items():
        if not np.isfinite(figure):
            raise Stop(f"{where}: {name} of load {k} is not a number")
        if name.endswith("_transition") and figure <= 0:
            raise Stop(f"{where}: {name} of load {k} is {figure:g} ns, not above 0")
    return found


def current(drawn, levels, where):
    """The supply current of one input state in the leakage run, in A as ngspice gives it."""
    key = state(levels)
    found = drawn.get(key)
    if found is None:
        raise Stop(f"{where}: the leakage run has no state {when(dict(key))}")
    if not np.isfinite(found):
        raise Stop(f"{where}: the supply current of state {when(dict(key))} in the leakage run is not a number")
    return found


def assemble(rows, results, folder, drawn):
    """Tables of each arc and side state, from each row's run: {(pin, output, side key): {quantity: 7 x 7}}."""
    tables = {}
    for row, result in zip(rows, results):
        key = (row.arc.pin, row.arc.output, tuple(row.side.items()))
        grid = tables.setdefault(key, {})
        where = f"{folder}/{row.name()}/{row.name()}.cir"
        for k in range(len(decks.LOADS)):
            for name, figure in point(result, k, row, where, drawn).items():
                grid.setdefault(name, np.full((len(decks.SLEWS), len(decks.LOADS)), np.nan))[row.slew, k] = figure
    for key, grid in tables.items():
        for name, values in grid.items():
            if np.isnan(values).any():
                raise Stop(f"char: {key[0]} -> {key[1]} has no run for some rows of {name}")
    return tables


def worst(grids, quantity):
    """The greatest value at each point over side states: the slowest delay and slew, the largest energy."""
    return np.max(np.stack([grid[quantity] for grid in grids]), axis=0)


def cell(logic, corner, area, measured, leakages):
    """The characterised cell from assemble()'s tables.

    An arc with several side states gets a timing group with a when for each, and one more that covers
    them all.
    """
    done = Characterised(logic.cell, corner, area, "logic", dict(logic.functions), list(logic.inputs))
    for arc in logic.arcs:
        grids = [measured[(arc.pin, arc.output, tuple(side.items()))] for side in arc.sides]
        if len(arc.sides) > 1:
            for side, grid in zip(arc.sides, grids):
                done.timings.append(Timing(arc.pin, arc.output, arc.sense, when(side),
                                           {name: grid[name] for name in TIMING_TABLES}))
        done.timings.append(Timing(arc.pin, arc.output, arc.sense, "",
                                   {name: worst(grids, name) for name in TIMING_TABLES}))
        done.powers.append(Power(arc.pin, arc.output,
                                 {name: worst(grids, name) for name in ("rise_power", "fall_power")}))

    for pin in logic.inputs:
        grids = [grid for (related, _, _), grid in measured.items() if related == pin]
        if not grids:
            raise Stop(f"char {logic.cell}: input {pin} reaches no output, so it has no capacitance run")
        done.capacitance[pin] = tuple(float(np.mean([grid[f"{edge}_capacitance"] for grid in grids]))
                                      for edge in ("rise", "fall"))
    done.leakage = leakages
    return done


def leakage(logic, results, vdd):
    """(when, pW) of each input state: the power from the supply and from the high inputs' source."""
    found = []
    for k, vector in enumerate(logic.table):
        power = -vdd * (results[f"l_{k}"] + results[f"h_{k}"]) * 1e12
        found.append((when(dict(zip(logic.inputs, vector))), power))
    return found


def state(levels):
    """The key of one input state, from {input: 0 or 1} in any order."""
    return tuple(sorted(levels.items()))


def drawn(logic, results):
    """{state: supply current in A} of each input state in the leakage run.

    The high inputs' source is left out, because the timing decks integrate the supply alone.
    """
    return {state(dict(zip(logic.inputs, vector))): results[f"l_{k}"] for k, vector in enumerate(logic.table)}
