"""The hold benches' bit comparisons, evaluated in ngspice on set Q levels."""

import os
import re
from pathlib import Path

import pytest

from char.spice import run_deck

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = 1.2

# deck, its figure, how many Q reads it judges, and where a read turns wrong
# (a 0 is right below low, a 1 above high; fractions of vdd)
BENCHES = {
    "hold": ("benches/hold.sp", "cnt_tspc_bit_errors", 8, 0.5, 0.5),
    "hold_sh": ("benches/hold_sh.sp", "cnt_sh_bit_errors", 16, 0.2, 0.8),
}

FIND = re.compile(r"^\.meas\s+tran\s+(\w+)\s+find\s+v\(\w+\)\s+at=\{\w+\}\s*$", re.I)
PARAM = re.compile(r"^\.meas\s+tran\s+(\w+)\s+param='([^']*)'\s*$", re.I)
# q<S><level>_<read> (hold.sp) or q<mode><S><level>_<read> (hold_sh.sp)
READ = re.compile(r"^q[cs]?([01])(lo|hi)_(held|next)$")


class DeckError(Exception):
    pass


def expected_bit(name):
    """A read's right value: S after the hold, !S after the next cycle."""
    m = READ.match(name)
    if not m:
        raise DeckError(f"{name}: not a read of the hold benches")
    state = int(m.group(1))
    return state if m.group(3) == "held" else 1 - state


def comparisons(text, figure):
    """The Q reads (find lines) and the error lines (param lines) of a deck;
    DeckError when either is missing or the figure is not among them."""
    reads, params = [], []
    for line in text.splitlines():
        if FIND.match(line):
            reads.append(FIND.match(line).group(1))
        elif PARAM.match(line):
            params.append(line)
        elif re.match(r"^\.meas", line, re.I):
            raise DeckError(f"unparsed measurement: {line}")
    if not reads:
        raise DeckError("no Q reads (.meas tran ... find) in the deck")
    if not any(PARAM.match(l).group(1) == figure for l in params):
        raise DeckError(f"no .meas tran {figure} param= line in the deck")
    for name in reads:
        expected_bit(name)
    return reads, params


def count(tmp_path, text, figure, levels):
    """The deck's figure with each read Q at LEVELS[name] (fraction of vdd)."""
    reads, params = comparisons(text, figure)
    lines = ["* hold compare", f".param vdd={VDD}", ".tran 1n 2n"]
    for name in reads:
        lines += [f"v_{name} n_{name} 0 {levels[name] * VDD:.6g}",
                  f".meas tran {name} find v(n_{name}) at=1n"]
    deck = "\n".join(lines + params + [".end"]) + "\n"
    return run_deck(tmp_path / "compare", deck, [figure], PDK_ROOT)[figure]


def level(name, lost, just, low, high):
    """Q of a read as a fraction of vdd, right or LOST: 0.1 or 0.9, or JUST
    1 % inside or past the threshold of the right value."""
    if not just:
        return 0.9 if expected_bit(name) != lost else 0.1
    if expected_bit(name):
        return high - 0.01 if lost else high + 0.01
    return low + 0.01 if lost else low - 0.01


def reads_of(bench):
    path, figure, number, _, _ = BENCHES[bench]
    reads, _ = comparisons((REPO / path).read_text(), figure)
    return reads


CASES = [(bench, name) for bench in BENCHES for name in reads_of(bench)]


@pytest.mark.parametrize("bench", BENCHES)
def test_every_read_is_judged(bench):
    assert len(reads_of(bench)) == BENCHES[bench][2]


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("just", [False, True], ids=["far", "just"])
def test_right_levels_count_none(tmp_path, bench, just):
    path, figure, _, low, high = BENCHES[bench]
    text = (REPO / path).read_text()
    levels = {n: level(n, False, just, low, high) for n in reads_of(bench)}
    assert count(tmp_path, text, figure, levels) == 0


@pytest.mark.parametrize("bench, name", CASES, ids=[f"{b}-{n}" for b, n in CASES])
@pytest.mark.parametrize("just", [False, True], ids=["far", "just"])
def test_one_lost_bit_counts_one(tmp_path, bench, name, just):
    """One read on the wrong side (0.9 or 0.1 of vdd, or 1 % past its
    threshold), every other right."""
    path, figure, _, low, high = BENCHES[bench]
    text = (REPO / path).read_text()
    levels = {n: level(n, False, False, low, high) for n in reads_of(bench)}
    levels[name] = level(name, True, just, low, high)
    errors = count(tmp_path, text, figure, levels)
    assert errors == 1, f"{path}: lost bit not counted once at {name} ({errors:g} errors)"


# -- the test's own inputs --------------------------------------------------

def test_comparison_that_never_fires_is_found(tmp_path):
    text = (REPO / "benches/hold.sp").read_text()
    broken = text.replace("(q0hi_held > vdd/2)", "(q0hi_held > vdd)", 1)
    assert broken != text
    levels = {n: level(n, False, False, 0.5, 0.5) for n in reads_of("hold")}
    levels["q0hi_held"] = level("q0hi_held", True, False, 0.5, 0.5)
    assert count(tmp_path, broken, "cnt_tspc_bit_errors", levels) == 0


def test_read_without_comparison_is_found(tmp_path):
    text = (REPO / "benches/hold_sh.sp").read_text()
    broken = text.replace("(qs1hi_next > 0.2*vdd)", "0", 1)
    assert broken != text
    levels = {n: level(n, False, False, 0.2, 0.8) for n in reads_of("hold_sh")}
    levels["qs1hi_next"] = level("qs1hi_next", True, False, 0.2, 0.8)
    assert count(tmp_path, broken, "cnt_sh_bit_errors", levels) == 0


def test_garbled_decks_fail():
    text = (REPO / "benches/hold.sp").read_text()
    with pytest.raises(DeckError, match="no .meas tran cnt_tspc_bit_errors"):
        comparisons(text.replace("cnt_tspc_bit_errors", "bit_errors"), "cnt_tspc_bit_errors")
    with pytest.raises(DeckError, match="no Q reads"):
        comparisons("\n".join(l for l in text.splitlines() if " find " not in l),
                    "cnt_tspc_bit_errors")
    with pytest.raises(DeckError, match="not a read"):
        comparisons(text.replace("q1lo_next find", "q1lo_later find"), "cnt_tspc_bit_errors")
    with pytest.raises(DeckError, match="unparsed"):
        comparisons(text.replace("find v(q0lo) at={tread}", "find v(q0lo) when v(ci0lo)=0.6"),
                    "cnt_tspc_bit_errors")
