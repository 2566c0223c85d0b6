"""benches/mode_state.py's reading of signoff's values and the datasheet's section."""

import importlib.util
from pathlib import Path

import pytest

from char import datasheet
from char.errors import CharError

REPO = Path(__file__).resolve().parents[1]
HEAD = "row,where,value,unit,netlist\n"


def mode_state():
    spec = importlib.util.spec_from_file_location("mode_state", REPO / "benches" / "mode_state.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows(*lines):
    return HEAD + "".join(f"{row},{where},{value},%,layout\n" for row, where, value in lines)


BOTH = [("mode_state_sh4", "ss word=0", "3.5"), ("mode_kick_sh4", "ss word=0", "12.0"),
        ("mode_change_sh4", "ss word=0", "0.0")]


@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_of_each_row_in_either_order(order):
    lines = BOTH + [("mode_state_sh4", "ss word=7", "4.25"), ("mode_kick_sh4", "ss word=7", "9.0")]
    found = mode_state().worst(rows(*lines[::order]))
    assert found == {"toward": (4.25, "ss word=7"), "away": (12.0, "ss word=0")}


@pytest.mark.parametrize("text, words", [
    (rows(("mode_state_sh4", "ss", "3.5")), "no value of mode_kick_sh4"),
    (rows(*BOTH).replace("12.0", "nan%"), "'nan%' is no number"),
    (rows(*BOTH).replace("3.5,%,layout", "3.5,%,schematic"), "from the schematic netlist"),
    ("", "no row, where, value and netlist columns"),
    ("garbled\n1,2\n", "no row, where, value and netlist columns"),
])
def test_missing_garbled_or_schematic_input_fails(text, words):
    with pytest.raises(CharError) as err:
        mode_state().worst(text)
    assert words in str(err.value), str(err.value)


def record(tmp_path, toward=4.2, away=12.5):
    module = mode_state()
    found = {"toward": (toward, "ss word=7"), "away": (away, "ss word=0")}
    path = tmp_path / "mode_state.toml"
    path.write_text(module.record(found, "ss", "abc1234", False, "2026-12-20"))
    return path


def test_datasheet_section_names_the_run_and_states_a_miss(tmp_path):
    text = "\n".join(datasheet.state_section(record(tmp_path)))
    assert "| toward its other level | 4.2 | 10 | ss word=7 |" in text
    assert "abc1234 on 2026-12-20, at ss" in text
    assert "misses 10 %" in text


def test_datasheet_section_just_under_the_limit_states_no_miss(tmp_path):
    text = "\n".join(datasheet.state_section(record(tmp_path, toward=9.99, away=9.99)))
    assert "misses" not in text


def test_datasheet_section_states_a_miss_toward_the_other_level(tmp_path):
    text = "\n".join(datasheet.state_section(record(tmp_path, toward=10.01, away=9.99)))
    assert "The move toward the other level misses 10 %" in text and "away from its level misses" not in text


def test_datasheet_limits_come_from_the_rows(tmp_path):
    config = tmp_path / "slices.toml"
    config.write_text('[[spec]]\nname = "mode_state_sh4"\nmax = 5\n\n[[spec]]\nname = "mode_kick_sh4"\nmax = 20\n')
    text = "\n".join(datasheet.state_section(record(tmp_path, toward=6.0, away=12.5), config))
    assert "| toward its other level | 6.0 | 5 |" in text and "misses 5 %" in text
    assert "misses 20" not in text
    config.write_text('[[spec]]\nname = "mode_state_sh4"\nmax = 5\n')
    with pytest.raises(CharError, match="no row mode_kick_sh4"):
        datasheet.state_section(record(tmp_path), config)


@pytest.mark.parametrize("cut", ["[away]", "commit = "])
def test_datasheet_section_refuses_a_cut_record(tmp_path, cut):
    path = record(tmp_path)
    path.write_text("\n".join(l for l in path.read_text().splitlines() if not l.startswith(cut)) + "\n")
    with pytest.raises(CharError):
        datasheet.state_section(path)


def test_datasheet_section_refuses_a_missing_record(tmp_path):
    with pytest.raises(CharError):
        datasheet.state_section(tmp_path / "none.toml")
