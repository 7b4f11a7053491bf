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
    with pytest.raises(Stop, match="none.toml: no such file"):
        spice.corners(["tt"], tmp_path / "none.toml")


# CONFIGURATIONS

LOCKED = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"

[[spec]]
name = "openloop_crossings"
figure = "openloop.crossings"
min = 5
"""

OWN = """include = {include}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"

[[spec]]
name = "pvt_crossings"
figure = "openloop_point.crossings"
at = {{temp = [125, -40, 25], vdd = 1.2}}

[[spec]]
name = "pvt_valley"
figure = "openloop_point.t_valley"
at = {{vdd = [1.2], temp = [-40, 25, 125]}}

[[spec]]
name = "pvt_hold"
figure = "hold.q1_op1"
at = {{temp = 0}}
"""


def write_configuration(folder, own=OWN, include='"signoff/locked.toml"'):
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff/locked.toml").write_text(LOCKED)
    path = folder / "signoff/own.toml"
    path.write_text(own.format(include=include))
    return path


@pytest.mark.parametrize("include", ['"signoff/locked.toml"', '["signoff/locked.toml"]'])
def test_included_corners_come_first_and_the_grid_is_read(tmp_path, include):
    found = spice.configuration(write_configuration(tmp_path, include=include), tmp_path)
    assert list(found.corners) == ["tt", "ss", "ff"]
    assert found.corners["ff"] == spice.Corner("ff", "ff", 1.32, -40.0, "bcs")
    # a lone number and a one-item list are the same grid, and the hold row's at is not openloop's
    assert spice.grid_of(found, "openloop") == {"temp": [-40.0, 25.0, 125.0], "vdd": [1.2]}


def test_rows_without_at_leave_no_grid(tmp_path):
    found = spice.configuration(write_configuration(tmp_path), tmp_path)
    assert spice.grid_of(spice.Configuration(found.corners, found.specs[:1]), "openloop") == {}


def test_openloop_rows_on_two_grids_stop(tmp_path):
    own = OWN.replace("vdd = [1.2], temp", "vdd = [1.08, 1.2], temp")
    found = spice.configuration(write_configuration(tmp_path, own), tmp_path)
    with pytest.raises(Stop, match="pvt_valley.*disagrees"):
        spice.grid_of(found, "openloop")


def test_a_corner_missing_from_a_configuration_stops(tmp_path):
    path = write_configuration(tmp_path)
    with pytest.raises(Stop, match="corner fs: not in"):
        spice.choose(spice.configuration(path, tmp_path), ["tt", "fs"], path)


def test_a_garbled_configuration_stops(tmp_path):
    path = write_configuration(tmp_path, OWN.replace("[[corner]]", "[[corner"))
    with pytest.raises(Stop, match="not TOML"):
        spice.configuration(path, tmp_path)


def test_a_missing_include_stops(tmp_path):
    path = write_configuration(tmp_path, include='"signoff/gone.toml"')
    with pytest.raises(Stop, match="includes signoff/gone.toml, which does not exist"):
        spice.configuration(path, tmp_path)


def test_a_corner_given_twice_stops(tmp_path):
    path = write_configuration(tmp_path, OWN.replace('name = "ff"', 'name = "tt"'))
    with pytest.raises(Stop, match="corner tt is given twice"):
        spice.configuration(path, tmp_path)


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
