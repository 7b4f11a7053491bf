import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_a_clean_copy(patch, tmp_path):
    text = patch.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    for name in re.findall(r"^\+\+\+ b/(\S+)", text, re.M):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    # no fuzz, so that a patch whose context has drifted is seen here first
    result = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_patch_is_a_fault_entry():
    with open(ROOT / "signoff/inlaycell.toml", "rb") as handle:
        entries = tomllib.load(handle)["fault"]
    assert sorted(e["patch"] for e in entries) == sorted(f"tests/faults/{p.name}" for p in PATCHES)
    assert all(e["build"].startswith("make gds CELLS=") for e in entries)


def test_rs_swapped_swaps_the_pull_downs_only(tmp_path):
    from inlaycell import netlist

    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells/trsd_1.cir", tmp_path / "cells/trsd_1.cir")
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(ROOT / "tests/faults/rs_swapped.patch")], cwd=tmp_path, check=True, capture_output=True)
    clean = netlist.read(ROOT / "cells/trsd_1.cir")
    swapped = netlist.read(tmp_path / "cells/trsd_1.cir")
    assert swapped.ports == clean.ports
    gates = {d.name: (d.terminals["d"], d.terminals["g"]) for d in swapped.devices}
    assert gates["XS"] == ("g1", "R")
    assert gates["XR"] == ("g0", "S")
    # every other device as it was
    before = {d.name: d.terminals for d in clean.devices if d.name not in ("XS", "XR")}
    after = {d.name: d.terminals for d in swapped.devices if d.name not in ("XS", "XR")}
    assert before == after
