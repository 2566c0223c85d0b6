"""cnt_sh's mode-change and count-hold benches and the timing diagram, on the schematics."""

import importlib.util
import os
import re
import tomllib
from pathlib import Path

import pytest

from char.errors import CharError
from char.spice import run_deck

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
BENCH = REPO / "benches/mode_sh4.sp"
HOLD = REPO / "benches/hold_sh.sp"
CASES = tomllib.loads((REPO / "tests/cases/mode_sh4/protocol_break.toml").read_text())["case"]

_spec = importlib.util.spec_from_file_location("mode_diagram", REPO / "benches/mode_diagram.py")
md = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(md)


def run(tmp_path, params, wanted=("sh4_bit_errors",), **kw):
    return md.run_schematic(tmp_path / "run", params, list(wanted), pdk_root=PDK_ROOT, **kw)


# -- the deck's arithmetic ----------------------------------------------

def test_bit_expressions_give_each_bit(tmp_path):
    """The deck's own .param lines for w0..w3 and e0..e3, in a tiny deck, for
    words 0 to 15."""
    lines = [l for l in BENCH.read_text().splitlines() if re.match(r"\.param [we]0=", l)
             or re.match(r"\.param [we]2=", l)]
    assert len(lines) == 4, "bit expressions not found in the deck"
    names = [f"{c}{k}" for c in "we" for k in range(4)]
    for word in range(16):
        deck = "\n".join(["* bits", f".param word={word} expect={15 - word}", *lines,
                          "v1 a 0 1", "r1 a 0 1k", ".tran 1n 2n",
                          ".meas tran va find v(a) at=1n",   # a vector, else ngspice runs nothing
                          *[f".meas tran m{n} param='{n}'" for n in names], ".end"]) + "\n"
        got = run_deck(tmp_path / f"w{word}", deck, [f"m{n}" for n in names], PDK_ROOT)
        for k in range(4):
            assert got[f"mw{k}"] == (word >> k) & 1, (word, k)
            assert got[f"me{k}"] == ((15 - word) >> k) & 1, (word, k)


def bands_deck(vdd, expect, before, after):
    """The deck's own e-bit, ok and sh4_bit_errors lines on Q levels from DC
    sources: BEFORE and AFTER give each bit's Q as a fraction of vdd."""
    text = BENCH.read_text().splitlines()
    keep = [l for l in text if re.match(r"\.param e[02]=", l)
            or re.match(r"\.meas tran (ok[0-3]|sh4_bit_errors) ", l)]
    assert len(keep) == 7, "e-bit, ok or figure lines not found in the deck"
    lines = ["* bands", f".param vdd={vdd} expect={expect}", *keep, ".tran 1n 2n"]
    for k in range(4):
        lines += [f"vb{k} nb{k} 0 {before[k] * vdd}", f"va{k} na{k} 0 {after[k] * vdd}",
                  f".meas tran qb{k} find v(nb{k}) at=1n", f".meas tran qa{k} find v(na{k}) at=1n"]
    return "\n".join(lines + [".end"]) + "\n"


# Q as fractions of vdd for the word 0x5 (bits 0 and 2 high), just inside the
# 20 % and 80 % bands, and each read of one bit just past them
INSIDE = [0.81, 0.19, 0.81, 0.19]


@pytest.mark.parametrize("bit, read, level, errors", [
    (None, None, None, 0),
    (0, "before", 0.79, 1), (0, "after", 0.79, 1),
    (1, "before", 0.21, 1), (3, "after", 0.21, 1),
])
def test_read_bands_just_inside_and_past(tmp_path, bit, read, level, errors):
    before, after = list(INSIDE), list(INSIDE)
    if bit is not None:
        (before if read == "before" else after)[bit] = level
    got = run_deck(tmp_path / "bands", bands_deck(1.2, 5, before, after), ["sh4_bit_errors"],
                   PDK_ROOT)
    assert got["sh4_bit_errors"] == errors


@pytest.mark.parametrize("expect, errors", [(10, 0), (11, 1), (2, 1), (5, 4)])
def test_word_off_by_bits_counts_them(tmp_path, expect, errors):
    """0xA shifted in, LOADN 100 ps late: judged against 0xA none, against
    0xB (bit 0) and 0x2 (bit 3) one, against 0x5 four."""
    got = run(tmp_path, {"word": 10, "load_skew_ps": 100, "expect": expect},
              ["sh4_bit_errors", "word_before", "word_after"])
    assert got["word_before"] == 10 and got["word_after"] == 10
    assert got["sh4_bit_errors"] == errors


# -- the column's drivers --------------------------------------------------

def instances(text):
    """Each X line of the deck as (name, nets, cell)."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            out.append((words[0], words[1:-1], words[-1]))
    return out


def test_column_nets_come_from_kit_cells():
    """SCK, LOAD, LOADN (through their wire resistors), CI0 and every idle
    bit's CI are outputs of kit cells; the column has 16 bits on those nets."""
    text = BENCH.read_text()
    cells = instances(text)
    bits = [nets for _, nets, cell in cells if cell == "cnt_sh"]
    assert len(bits) == 16
    for k, pin in ((2, "sck"), (3, "load"), (4, "loadn")):
        assert {nets[k] for nets in bits} == {pin}
    drivers = {nets[0]: cell for _, nets, cell in cells if cell.startswith("sg13g2_")}
    wires = {l.split()[2]: l.split()[1] for l in text.splitlines() if l.startswith("Rw")}
    assert drivers[wires["sck"]] == "sg13g2_buf_16"
    assert drivers[wires["load"]] == drivers[wires["loadn"]] == "sg13g2_buf_8"
    cis = [nets[0] for nets in bits]
    assert cis[0] == "ci0" and drivers["ci0"] == "sg13g2_buf_1"
    assert cis[1:4] == ["qn0", "qn1", "qn2"]
    assert all(drivers[ci] == "sg13g2_buf_1" for ci in cis[4:])
    assert len(set(cis)) == 16


EDGES = [f".meas tran {net}_{d} trig v({net}) val={{{a}*vdd}} {d}=1 targ v({net}) val={{{b}*vdd}} {d}=1"
         for net in ("sck", "load", "loadn") for d, a, b in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2))]


@pytest.mark.parametrize("corner, limit_ps", [("tt", 70), ("ss", 90)])
def test_column_edges(tmp_path, corner, limit_ps):
    """20-80 % edges of SCK, LOAD and LOADN at the bits (the kit Liberty's slew thresholds)."""
    names = [l.split()[2] for l in EDGES]
    got = run(tmp_path, {"word": 10}, names, corner=corner, extra=EDGES)
    assert all(0 < got[n] < limit_ps * 1e-12 for n in names), got


# -- the protocol broken: a record ---------------------------------------

@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_protocol_break_record(tmp_path, case):
    """A record, not a requirement: what the schematic did at tt with SCK low
    as LOAD falls (protocol_break.toml); a change in behaviour fails here."""
    probes = [f".meas tran k{k}_before find v(x{k}.k) at={{tlf-0.1n}}" for k in range(4)]
    probes += [f".meas tran k{k}_after find v(x{k}.k) at={{tlf+0.5n}}" for k in range(4)]
    wanted = ["word_before", "word_mid", "word_after", "sh4_bit_errors"]
    wanted += [f"k{k}_{w}" for k in range(4) for w in ("before", "after")]
    got = run(tmp_path, case["params"], wanted, extra=probes)
    vdd = md.read_corners(md.LIMITS)["tt"].vdd
    clocked = [k for k in range(4)
               if got[f"k{k}_before"] < 0.2 * vdd and got[f"k{k}_after"] > 0.8 * vdd]
    assert got["word_before"] == case["params"]["word"]
    assert got["word_mid"] == case["word_mid"]
    assert got["word_after"] == case["word_after"]
    assert got["sh4_bit_errors"] == case["bit_errors"]
    assert clocked == case["clocked"]


# -- failures -------------------------------------------------------------

def test_missing_figure_fails(tmp_path):
    deck = tmp_path / "cut.sp"
    deck.write_text("\n".join(l for l in BENCH.read_text().splitlines()
                              if "sh4_bit_errors" not in l) + "\n")
    with pytest.raises(CharError, match="sh4_bit_errors did not come out"):
        run(tmp_path, {"word": 7}, deck=deck)


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "cut.sp"
    deck.write_text("\n".join(BENCH.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(CharError, match="no .end"):
        run(tmp_path, {"word": 7}, deck=deck)


def test_missing_deck_and_netlist_fail(tmp_path):
    with pytest.raises(CharError, match="deck not found"):
        run(tmp_path, {}, deck=tmp_path / "none.sp")
    with pytest.raises(CharError, match="netlist not found"):
        run(tmp_path, {}, cells=[tmp_path / "none.spice"])


def test_missing_kit_cells_fail(tmp_path):
    """A kit with its models and no standard cells."""
    (tmp_path / "ihp-sg13g2").mkdir()
    (tmp_path / "ihp-sg13g2/libs.tech").symlink_to(Path(PDK_ROOT) / "ihp-sg13g2/libs.tech")
    corner = md.read_corners(md.LIMITS)["tt"]
    with pytest.raises(CharError, match="sg13g2_stdcell.spice: netlist not found"):
        md.compose(BENCH.read_text(), corner, tmp_path, {})


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(CharError):
        run(tmp_path, {"word": 7}, extra=["x9 q3 qn3 nosuch_cell"])


def test_trace_levels_and_crossings():
    assert md.trace([0, 1.2, 1.2, 0.6, 0, 1.2, 0], 1.2) == "_/‾-_/\\"


# -- the count-hold bench ---------------------------------------------------

HOLD_FIGURE = ["cnt_sh_bit_errors"]


def test_hold_intact_schematic_keeps_every_bit(tmp_path):
    got = run(tmp_path, {}, HOLD_FIGURE, corner="ss", deck=HOLD, temp=125)
    assert got["cnt_sh_bit_errors"] == 0


@pytest.mark.parametrize("keeper", ["XPKY", "XNKY", "XNKX", "XPKZ", "XNKZ"])
def test_hold_catches_a_missing_keeper(tmp_path, keeper):
    """Each keeper taken out of the schematic loses a held bit within 1 ms at
    125 C, ss."""
    lines = (REPO / "cells/cnt_sh/cnt_sh.spice").read_text().splitlines()
    kept = [l for l in lines if not l.startswith(keeper + " ")]
    assert len(kept) == len(lines) - 1, f"{keeper} not found in the schematic"
    cell = tmp_path / "cnt_sh.spice"
    cell.write_text("\n".join(kept) + "\n")
    got = run(tmp_path, {}, HOLD_FIGURE, corner="ss", deck=HOLD, cells=[cell], temp=125)
    assert got["cnt_sh_bit_errors"] > 0
