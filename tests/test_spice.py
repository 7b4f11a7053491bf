from pathlib import Path

import pytest

from inlaycell import spice
from inlaycell.errors import Stop

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/inlaycell.limits.toml"

# an NMOS of the kit's PSP model, which loads only through the .spiceinit's osdi lines
NMOS_DECK = """nmos drain current
{header}
vd d 0 {vdd}
vg g 0 {vdd}
xn d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
wrdata current.txt -i(vd)
.endc
"""


def test_a_kit_deck_runs_in_a_fresh_folder_with_an_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    corner = spice.corners(["tt"], LIMITS)[0]
    deck = NMOS_DECK.format(header=spice.header(corner), vdd=corner.vdd)
    result = spice.run(spice.Run("nmos", deck, ["current.txt"]), tmp_path / "run")
    current = result["current.txt"][0, -1]
    # a 1/0.13 um thin-oxide NMOS at 1.2 V carries a few hundred uA
    assert 100e-6 < current < 1e-3
    assert (tmp_path / "run" / ".spiceinit").read_text().count("osdi ") >= 1
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert not any(home.iterdir())


def test_corner_sections_follow_the_limits_file():
    tt, ss = spice.corners(["tt", "ss"], LIMITS)
    assert (tt.vdd, tt.temp, tt.res) == (1.2, 25.0, "typ")
    assert (ss.vdd, ss.temp, ss.res) == (1.08, 125.0, "wcs")
    text = spice.header(ss)
    assert "cornerMOSlv.lib' mos_ss" in text and "cornerRES.lib' res_wcs" in text and ".temp 125" in text


def test_a_corner_missing_from_the_limits_stops():
    with pytest.raises(Stop, match="corner ff: not in"):
        spice.corners(["tt", "ff"], LIMITS)


def test_a_missing_limits_file_stops(tmp_path):
    with pytest.raises(Stop, match="no such limits file"):
        spice.corners(["tt"], tmp_path / "none.toml")


def test_an_unknown_kit_stops(tmp_path):
    with pytest.raises(Stop, match="not a kit that inlaycell knows"):
        spice.spiceinit(tmp_path / "nokit")


def test_a_deck_with_an_error_stops_with_its_path(tmp_path):
    deck = "broken deck\nxn d g 0 0 no_such_model w=1u l=0.13u\n.control\nop\n.endc\n"
    with pytest.raises(Stop, match=str(tmp_path / "run" / "broken.cir")):
        spice.run(spice.Run("broken", deck, ["out.txt"]), tmp_path / "run")


def test_an_output_that_was_not_written_stops(tmp_path):
    deck = "no output\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n"
    with pytest.raises(Stop, match="wrote no out.txt"):
        spice.run(spice.Run("quiet", deck, ["out.txt"]), tmp_path / "run")
