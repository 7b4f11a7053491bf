from dataclasses import dataclass
from pathlib import Path

from inlaycell import spice
from inlaycell.errors import Stop, read_text
from inlaycell.netlist import logical_lines

# The kit's own index points (TIMING_DELAY_7x7ds1 and POWER_7x7ds1 of the sg13g2_stdcell Liberty)
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)      # ns, 20 to 80 %
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)           # pF
LOWER, UPPER = 0.2, 0.8          # slew thresholds, as fractions of vdd
START = 0.1                      # ns before the first edge, from the operating point
RESIDUE = 1e-4                   # an output within this fraction of vdd of its rail has settled
# The slowest tail is a21oigr_1 rising into 0.3 pF at ss. After the fastest ramp its output comes within
# RESIDUE 17.0 ns later, 10.5 time constants, so TAILS leaves 1.5 to spare.
TAIL = 1.62                      # ns, the time constant of the slowest output's approach to its rail
TAILS = 12                       # time constants from the end of an input ramp to the next edge
SETTLE = TAILS * TAIL            # ns
MIDDLE = 3                       # the index, in both tables, of the Verilog delays and the datasheets' point


@dataclass
class Row:
    arc: object                  # logic.Arc
    side: dict                   # levels of the other inputs
    slew: int                    # index into SLEWS
    netlist: str
    subckt: str
    ports: list
    corner: object               # spice.Corner

    def name(self):
        state = "".join(f"{pin}{level}" for pin, level in self.side.items())
        return f"{self.subckt}_{self.arc.pin}_{self.arc.output}_{state or 'only'}_{self.corner.name}_s{self.slew}"

    def ramp(self):
        return SLEWS[self.slew] / (UPPER - LOWER)

    def half(self):
        """The time from one input edge to the next, in ns, which is also each energy window."""
        return self.ramp() + SETTLE

    def state(self, level):
        """Every input's level with the arc's pin at level."""
        return {**self.side, self.arc.pin: level}


def ports_of(path, subckt):
    """The port order of one .subckt in a netlist file, which may hold several."""
    text = read_text(path, "netlist")
    for _, card in logical_lines(text, str(path)):
        tokens = card.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt.lower():
            return [t for t in tokens[2:] if "=" not in t and t.lower() != "params:"]
    raise Stop(f"{path}: no .subckt {subckt}")


def connect(ports, pins, supply, where):
    """The instance's nodes in port order: pins maps each signal port to its node, VDD goes to supply and VSS to 0."""
    wanted = dict(pins)
    wanted.update({port: supply for port in ports if port.upper() == "VDD"})
    wanted.update({port: "0" for port in ports if port.upper() == "VSS"})
    missing = [p for p in wanted if p not in ports]
    if missing:
        raise Stop(f"{where}: port {missing[0]} is not a port of the netlist's .subckt ({' '.join(ports)})")
    nodes = []
    for port in ports:
        if port in wanted:
            nodes.append(wanted[port])
        else:
            raise Stop(f"{where}: port {port} of the netlist is neither a supply nor a pin of the cell")
    return nodes


def timing(row):
    """One deck a table row: an instance a load, each with its own supply and input source.

    The input rises at START and falls half() later, so one run gives both output edges of each point.
    The supply's current is only integrated, never sampled, because a sample at a window's end can catch
    an edge that is still moving.
    """
    vdd = row.corner.vdd
    arc = row.arc
    ramp, half = row.ramp(), row.half()
    edges = (START, START + ramp, START + half, START + half + ramp)
    stop = START + 2 * half
    first = "fall" if arc.sense == "negative_unate" else "rise"
    second = "rise" if first == "fall" else "fall"

    lines = [f"* {row.subckt} {arc.pin} to {arc.output}, {row.name()}", spice.header(row.corner).rstrip(),
             f".include '{Path(row.netlist).resolve()}'"]
    if any(row.side.values()):
        lines.append(f"vside side 0 {vdd:g}")
    measures = []
    for k, load in enumerate(LOADS):
        pins = {pin: ("side" if level else "0") for pin, level in row.side.items()}
        pins.update({arc.pin: f"in{k}", arc.output: f"out{k}"})
        lines += [
            f"vdd{k} vdd{k} 0 {vdd:g}",
            f"vin{k} in{k} 0 pwl(0 0 {edges[0]:g}n 0 {edges[1]:g}n {vdd:g} {edges[2]:g}n {vdd:g} {edges[3]:g}n 0)",
            f"x{k} {' '.join(connect(row.ports, pins, f'vdd{k}', row.netlist))} {row.subckt}",
            f"cload{k} out{k} 0 {load:g}p",
        ]
        middle, low, high = 0.5 * vdd, LOWER * vdd, UPPER * vdd
        cards = {
            "d1": f"trig v(in{k}) val={middle:g} rise=1 targ v(out{k}) val={middle:g} {first}=1",
            "d2": f"trig v(in{k}) val={middle:g} fall=1 targ v(out{k}) val={middle:g} {second}=1",
            "s1": slew_card(k, first, low, high),
            "s2": slew_card(k, second, low, high),
            "e1": f"integ i(vdd{k}) from={edges[0]:g}n to={edges[2]:g}n",
            "e2": f"integ i(vdd{k}) from={edges[2]:g}n to={stop:g}n",
            "q1": f"integ i(vin{k}) from={edges[0]:g}n to={edges[2]:g}n",
            "q2": f"integ i(vin{k}) from={edges[2]:g}n to={stop:g}n",
            "v1": f"find v(out{k}) at={edges[2]:g}n",
            "v2": f"find v(out{k}) at={stop:g}n",
        }
        for quantity, card in cards.items():
            measures.append(f"{quantity}_{k}")
            lines.append(f".meas tran {quantity}_{k} {card}")

    # The step is capped near a tenth of the fastest output edge, because .meas reads between time points.
    step = min(max(SLEWS[row.slew] / 50, 0.001), 0.01)
    # The run goes a little past the last window, because a measure at the run's very end can fall outside it.
    lines.append(f".tran {step * 1e3:g}p {stop + START:g}n")
    return spice.Run(row.name(), "\n".join(lines), measures=measures)


def slew_card(k, edge, low, high):
    if edge == "rise":
        return f"trig v(out{k}) val={low:g} rise=1 targ v(out{k}) val={high:g} rise=1"
    return f"trig v(out{k}) val={high:g} fall=1 targ v(out{k}) val={low:g} fall=1"


def leakage(logic, netlist, subckt, ports, corner):
    """One deck of every input state, an instance each, with its own supply and its own source for its high inputs."""
    vdd = corner.vdd
    name = f"{subckt}_leakage_{corner.name}"
    lines = [f"* {subckt} leakage in every input state, {corner.name}", spice.header(corner).rstrip(),
             f".include '{Path(netlist).resolve()}'"]
    measures = []
    for k, vector in enumerate(logic.table):
        pins = {pin: (f"high{k}" if level else "0") for pin, level in zip(logic.inputs, vector)}
        pins.update({output: f"out{k}_{output}" for output in logic.outputs})
        lines += [f"vdd{k} vdd{k} 0 {vdd:g}", f"vhigh{k} high{k} 0 {vdd:g}",
                  f"x{k} {' '.join(connect(ports, pins, f'vdd{k}', netlist))} {subckt}"]
        for quantity, source in (("l", "vdd"), ("h", "vhigh")):
            measures.append(f"{quantity}_{k}")
            lines.append(f".meas tran {quantity}_{k} find i({source}{k}) at=1n")
    lines.append(".tran 10p 1n")
    return spice.Run(name, "\n".join(lines), measures=measures)
