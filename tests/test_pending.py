import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def xfails(folder):
    """Each test function marked xfail: (name, strict)."""
    found = []
    for path in sorted(folder.glob("test_*.py")):
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(node, ast.FunctionDef):
                continue
            for mark in node.decorator_list:
                if isinstance(mark, ast.Call) and ast.unparse(mark.func) == "pytest.mark.xfail":
                    strict = [k.value for k in mark.keywords if k.arg == "strict"]
                    found.append((node.name, bool(strict) and ast.literal_eval(strict[0])))
    return found


def misses(pending):
    """Rows under brief:miss: (key, reason)."""
    rows = []
    for line in pending.read_text().splitlines():
        if line.startswith("brief:miss:"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def named(rows, test):
    return [key for key, reason in rows if reason.startswith(test + ":") or reason.startswith(test + " (")]


def check(tests, pending):
    found = xfails(tests)
    if not found:
        raise AssertionError(f"no xfail test in {tests}")
    rows = misses(pending)
    for test, strict in found:
        assert strict, f"{test} is not a strict xfail, so its pending row would outlive it"
        assert len(named(rows, test)) == 1, f"{test} has no row of its own on {pending}"
    names = {test for test, _ in found}
    for key, reason in rows:
        assert any(reason.startswith(name) for name in names), f"{key} names no listed miss"


def test_every_listed_miss_has_its_own_pending_row():
    check(ROOT / "tests", ROOT / "signoff" / "pending")


def write(tmp_path, tests, pending):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_a.py").write_text(tests)
    (tmp_path / "pending").write_text(pending)
    return tmp_path / "tests", tmp_path / "pending"


MISS = '@pytest.mark.xfail(strict=True, reason="listed miss")\ndef test_x():\n    assert False\n'
ROW = "brief:miss:x   test_x: it fails\n"


def test_a_miss_with_its_row_passes(tmp_path):
    check(*write(tmp_path, MISS, ROW))


def test_a_miss_without_a_row_fails(tmp_path):
    with pytest.raises(AssertionError, match="no row"):
        check(*write(tmp_path, MISS, "brief:miss:y   test_y: it fails\n"))


def test_a_row_whose_test_is_gone_fails(tmp_path):
    with pytest.raises(AssertionError, match="names no listed miss"):
        check(*write(tmp_path, MISS, ROW + "brief:miss:y   test_y: it fails\n"))


def test_a_loose_xfail_fails(tmp_path):
    with pytest.raises(AssertionError, match="not a strict xfail"):
        check(*write(tmp_path, MISS.replace("strict=True", "strict=False"), ROW))


def test_a_folder_without_xfails_fails(tmp_path):
    with pytest.raises(AssertionError, match="no xfail"):
        check(*write(tmp_path, "def test_x():\n    pass\n", ROW))


def test_a_test_name_that_is_a_prefix_of_another_is_not_its_row(tmp_path):
    with pytest.raises(AssertionError, match="no row"):
        check(*write(tmp_path, MISS, "brief:miss:x   test_xy: it fails\n"))
