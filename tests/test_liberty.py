import os
from pathlib import Path

import numpy as np
import pytest

from inlaycell import liberty
from inlaycell.errors import Stop

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")


# KIT LIBRARY

def test_the_kit_library_parses_and_inv_1_rises_in_20_ps():
    library = liberty.read(KIT_LIB)
    assert (library.kind, library.name) == ("library", "sg13g2_stdcell_typ_1p20V_25C")
    timing = library.one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing")
    assert timing.attributes["related_pin"] == "A"
    index_1, index_2, values = liberty.table(timing.one("cell_rise"))
    # the kit file's first cell_rise row of sg13g2_inv_1 begins with 0.0205647
    assert values[0, 0] == 0.0205647
    assert values.shape == (7, 7)
    assert (index_1[0], index_1[-1], index_2[0], index_2[-1]) == (0.0186, 2.5074, 0.001, 0.3)


def test_every_table_of_the_kit_library_reads():
    library = liberty.read(KIT_LIB)
    count = 0
    stack = [library]
    while stack:
        group = stack.pop()
        for child in group.groups:
            if "values" in child.complex:
                index_1, index_2, values = liberty.table(child)
                assert values.shape == (max(len(index_1), 1), max(len(index_2), 1))
                count += 1
            stack.append(child)
    # grep -c "values (" on the kit file
    assert count == 2197


# ATTRIBUTES AND GROUPS

def test_simple_complex_and_nested_groups():
    library = liberty.read(CASES / "cells.lib")
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["delay_model"] == "table_lookup"
    assert library.complex["capacitive_load_unit"] == ["1", "pf"]
    assert library.complex["define"] == ["note", "cell", "string"]
    template = library.one("lu_table_template", "delay_3x3")
    assert template.complex["index_1"] == ["0.01, 0.1, 1.0"]
    assert template.line == 8

    cell = library.one("cell", "rise_slow")
    assert cell.attributes["note"] == "inverter, rise slower than fall"
    assert [p.name for p in cell.find("pin")] == ["A", "Y"]
    assert cell.one("pin", "A").attributes["capacitance"] == "0.002"
    timing = cell.one("pin", "Y").one("timing")
    assert (timing.name, timing.line) == ("", 35)
    assert timing.one("cell_rise").complex["values"] == ["0.11, 0.12, 0.13", "0.21, 0.5, 0.23", "0.31, 0.32, 0.33"]


def test_one_stops_on_a_missing_or_repeated_group():
    library = liberty.read(CASES / "cells.lib")
    with pytest.raises(Stop, match=r"cells.lib:3: library \(cases\) has no cell \(nand9\)"):
        library.one("cell", "nand9")
    with pytest.raises(Stop, match=r"cells.lib:90: cell \(a21oi_when\) has 4 pin groups, not one"):
        library.one("cell", "a21oi_when").one("pin")


def test_comment_continuation_and_quoted_comma():
    text = ('library (x) { /* a comment { with braces } */\n'
            '  comment : "one, two; three";\n'
            '  index_1 ("1, \\\n2");\n'
            '  cell (y) {\n  }\n}\n')
    library = liberty.parse(text, "inline.lib")
    assert library.attributes["comment"] == "one, two; three"
    assert library.complex["index_1"] == ["1, 2"]
    assert library.one("cell", "y").line == 5


# TABLES

def test_a_table_without_index_takes_its_template_index():
    library = liberty.read(CASES / "cells.lib")
    rise = library.one("cell", "rise_slow").one("pin", "Y").one("timing").one("cell_rise")
    index_1, index_2, values = liberty.table(rise)
    assert list(index_1) == [0.01, 0.1, 1.0]
    assert list(index_2) == [0.001, 0.01, 0.1]
    assert values[1, 1] == 0.5 and values[2, 0] == 0.31


def test_a_table_index_overrides_its_template():
    library = liberty.read(CASES / "cells.lib")
    rise = library.one("cell", "fall_slow").one("pin", "X").one("timing").one("cell_rise")
    index_1, index_2, values = liberty.table(rise)
    assert list(index_1) == [0.02, 0.1, 2.0]
    assert list(index_2) == [0.002, 0.01, 0.2]


def test_one_dimensional_and_scalar_tables():
    text = ('library (x) {\n'
            '  power_lut_template (passive_3) {\n    index_1 ("0.1, 0.2, 0.3");\n  }\n'
            '  cell (y) {\n'
            '    rise_power (passive_3) { values ("1, 2, 3"); }\n'
            '    fall_power (scalar) { values ("7"); }\n'
            '  }\n}\n')
    cell = liberty.parse(text, "inline.lib").one("cell")
    index_1, index_2, values = liberty.table(cell.one("rise_power"))
    assert list(index_1) == [0.1, 0.2, 0.3] and len(index_2) == 0
    assert np.array_equal(values, [[1.0], [2.0], [3.0]])
    index_1, index_2, values = liberty.table(cell.one("fall_power"))
    assert (len(index_1), len(index_2), values.tolist()) == (0, 0, [[7.0]])


# STOPS

@pytest.mark.parametrize("name, line, problem", [
    ("unclosed_group.lib", 1, r"library \(unclosed\) is never closed"),
    ("extra_brace.lib", 6, r"'}' with no group open"),
    ("no_semicolon.lib", 4, r"no ';' after direction : input"),
])
def test_a_garbled_file_stops_with_its_line(name, line, problem):
    with pytest.raises(Stop, match=rf"{name}:{line}: {problem}"):
        liberty.read(CASES / name)


def test_a_row_of_the_wrong_length_stops_with_its_line():
    library = liberty.read(CASES / "short_row.lib")
    rise = library.one("cell").one("pin").one("timing").one("cell_rise")
    with pytest.raises(Stop, match=r"short_row.lib:11: cell_rise \(delay_2x3\) has a row of 2 values, its index has 3"):
        liberty.table(rise)


def test_a_word_where_a_number_belongs_stops_with_its_line():
    library = liberty.read(CASES / "word_in_table.lib")
    rise = library.one("cell").one("pin").one("timing").one("cell_rise")
    with pytest.raises(Stop, match=r"word_in_table.lib:7: .*index_2: 'fast' is not a number"):
        liberty.table(rise)


def test_a_missing_file_stops(tmp_path):
    with pytest.raises(Stop, match=r"none.lib: no such file"):
        liberty.read(tmp_path / "none.lib")


@pytest.mark.parametrize("text, line, problem", [
    ('library (x) {\n  a : "open;\n}\n', 2, "quoted string is never closed"),
    ('library (x) {\n  /* open\n}\n', 2, "comment is never closed"),
    ('library (x) {\n  values ("1", "2"\n  a : 1;\n}\n', 3, "expected ',' or '\\)'"),
    ('library (x) {\n  pin (A)\n  a : 1;\n}\n', 2, "no ';' or '{' after pin"),
    ('cell (x) {\n}\n', 1, "the file must hold one library group"),
    ('', 1, "no library group"),
])
def test_garbled_text_stops_with_its_line(text, line, problem):
    with pytest.raises(Stop, match=rf"inline.lib:{line}: {problem}"):
        liberty.parse(text, "inline.lib")


# FUNCTIONS

def test_function_precedence():
    # inversion, then ^, then AND, then OR, as Liberty defines them
    assert liberty.function("A | B & C ^ !D", "x:1") == (
        "or", ("pin", "A"), ("and", ("pin", "B"), ("xor", ("pin", "C"), ("not", ("pin", "D")))))
    assert liberty.function("A B'", "x:1") == ("and", ("pin", "A"), ("not", ("pin", "B")))


@pytest.mark.parametrize("text", ["A &", "(A | B", "A | B)", "A $ B", "", "!"])
def test_a_garbled_function_stops(text):
    with pytest.raises(Stop, match=r"cells.lib:12: function"):
        liberty.function(text, "cells.lib:12")
