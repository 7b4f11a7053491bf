import re
import subprocess
from pathlib import Path

import pytest

from inlaycell import block, spice
from inlaycell.errors import Stop

ROOT = Path(__file__).resolve().parent.parent
TT = spice.Corner("tt", "tt", 1.2, 25)
CELLS = ("invgr_1", "a21oigr_1", "trsd_1")


# JUDGING A READ

@pytest.mark.parametrize("q1, q0, value, held", [
    (0.119, 1.081, 0, True),     # the truth levels of 1.2 V, less 1 mV
    (0.121, 1.081, 0, False),
    (0.119, 1.079, 0, False),
    (1.081, 1.081, 1, True),
    (1.079, 1.081, 1, False),
    (1.081, 1.079, 1, False),
    (1.081, 0.119, 2, True),
    (1.081, 0.121, 2, False),
])
def test_a_read_holds_only_at_the_truth_levels(q1, q0, value, held):
    results = {f"{name}_{bit}": 0.0 for name in ("q1", "q0") for bit in range(4)}
    results.update(q1_2=q1, q0_2=q0)
    rows = block.judge((0, 0, value, 0), results, 1.2)
    assert rows[2][-1] is held


def test_every_trit_takes_every_value_after_another():
    for bit in range(block.TRITS):
        assert sorted(pattern[bit] for pattern in block.PATTERNS) == [0, 1, 2]
    for k, pattern in enumerate(block.PATTERNS):
        assert all(a != b for a, b in zip(block.PATTERNS[k - 1], pattern))


# THE DECK

def stand_in(tmp_path):
    """The block from the extracted cells, unrouted."""
    parts = [(ROOT / f"build/extracted/{cell}.spice") for cell in CELLS]
    missing = [part for part in parts if not part.is_file()]
    assert not missing, f"{missing[0]} is missing; make test extracts it first"
    path = tmp_path / "block.spice"
    path.write_text("".join(part.read_text() for part in parts)
                    + (ROOT / "tests/cases/block/trit_reg4_cells.spice").read_text())
    return path


def test_a_port_the_block_lacks_stops(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text((ROOT / "tests/cases/block/trit_reg4_cells.spice").read_text().replace(" we ", " wr ", 1))
    with pytest.raises(Stop, match="port wr is neither"):
        block.deck(path, "trit_reg4", TT, *block.PATTERNS)


def test_the_unrouted_block_holds_a_pattern(tmp_path):
    path = stand_in(tmp_path)
    results = spice.run(block.deck(path, "trit_reg4", TT, *block.PATTERNS), tmp_path / "run")
    rows = block.judge(block.PATTERNS[1], results, TT.vdd)
    assert [row[-1] for row in rows] == [True] * 4


# GATE LEVEL

def test_the_models_write_and_keep_every_value(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text("""
`timescale 1ns/1ps
module bench;
    reg we = 0;
    reg [3:0] t1 = 4'b0000, t0 = 4'b0000;
    wire [3:0] q1, q0;
    trit_reg4 dut (.we(we), .t1(t1), .t0(t0), .q1(q1), .q0(q0));
    initial begin
        // trits 3..0 take 2, 1, 0, 1 (codes 10, 11, 01, 11), then the inputs move on
        #1 t1 = 4'b1101; t0 = 4'b0111;
        #5 we = 1;
        #20 we = 0;
        #5 t1 = 4'b0010; t0 = 4'b1000;
        #1000 $display("%b %b", q1, q0);
        $finish;
    end
endmodule
""")
    sources = [str(bench), str(ROOT / "block/trit_reg4.v"), *(str(ROOT / f"verilog/{cell}.v") for cell in CELLS)]
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "bench.vvp"), *sources], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.stdout.split()[:2] == ["1101", "0111"], run.stdout


def test_the_sdc_window_is_the_one_char_measured():
    sdc = re.search(r"set release_window ([\d.]+)", (ROOT / "block/trit_reg4.sdc").read_text())
    model = re.search(r"parameter real WINDOW = ([\d.]+);", (ROOT / "verilog/trsd_1.v").read_text())
    assert sdc and model, "the SDC or the committed model gives no window"
    assert float(sdc.group(1)) == pytest.approx(float(model.group(1)), abs=1e-4)


# RELEASE SKEW AGAINST SPICE

def sta_arrivals(tmp_path):
    """OpenSTA's latest fall of latch_0's R and S after we falls, in ns, on the unrouted netlist at tt."""
    script = tmp_path / "arrivals.tcl"
    script.write_text(f"""read_liberty {ROOT / 'lib/inlaycell_tt_1p20V_25C.lib'}
read_verilog {ROOT / 'block/trit_reg4.v'}
link_design trit_reg4
read_sdc {ROOT / 'block/trit_reg4.sdc'}
set_case_analysis 1 [get_ports {{t0[*] t1[*]}}]
foreach pin {{R S}} {{
    puts "PIN $pin"
    report_checks -from [get_ports we] -to [get_pins latch_0/$pin] -fall_to [get_pins latch_0/$pin] -format full -digits 4
}}
""")
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for block_text in done.stdout.split("PIN ")[1:]:
        arrival = re.search(r"^\s*([\d.]+)\s+data arrival time", block_text, re.M)
        assert arrival, block_text
        found[block_text[0]] = float(arrival.group(1))
    return found


def test_the_release_through_the_decode_against_spice(tmp_path):
    arrivals = sta_arrivals(tmp_path)
    path = stand_in(tmp_path)
    ramp = 0.3294 / 0.6
    fall = 10.0
    lines = [spice.header(TT).rstrip(), f".include '{path}'", "vsupply vdd 0 1.2",
             f"vwe we 0 pwl(0 0 1n 0 {1 + ramp:g}n 1.2 {fall:g}n 1.2 {fall + ramp:g}n 0)"]
    ports = {"we": "we"}
    for bit in range(4):
        for name in ("t1", "t0", "q1", "q0"):
            ports[f"{name}[{bit}]"] = f"{name}_{bit}"
            if name in ("t1", "t0"):
                lines.append(f"v{name}_{bit} {name}_{bit} 0 1.2")
    lines.append("xblock " + " ".join(block.connect(block.decks.ports_of(path, "trit_reg4"), ports, path)) + " trit_reg4")
    for pin, net in (("R", "r_0"), ("S", "s_0")):
        lines.append(f".meas tran d_{pin} trig v(we) val=0.6 fall=1 targ v(xblock.{net}) val=0.6 fall=1")
    lines.append(f".tran 5p {fall + 5:g}n 0 5p")
    results = spice.run(spice.Run("release", "\n".join(lines), measures=["d_R", "d_S"]), tmp_path / "run")
    # STA's arrivals count from the input's 50 % point, as the measures do
    for pin in ("R", "S"):
        assert results[f"d_{pin}"] * 1e9 == pytest.approx(arrivals[pin], rel=0.15)
    assert abs(results["d_R"] - results["d_S"]) * 1e9 <= abs(arrivals["R"] - arrivals["S"]) + 0.01
