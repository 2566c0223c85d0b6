"""Tests of char/, the characterisation: its failures on bad input and failed
measurements, the worst-case pickers in both orders, the grid bar just past
each limit, the Liberty reader and the specify writer, and two figures
against a second simulation or a hand calculation:

- the CI-to-Q delays at one grid point (slew 60 ps, load 5 fF, tt) and CI's
  falling-edge energy in each state (which signoff's arcs check does not
  simulate) against tests/cases/char/ci_to_q_tt.sp, a deck written apart
  from char/;
- CI's capacitance against its gate area (the kit's oxide thickness) plus
  the wiring capacitance on CI in the extracted netlist.

Both read the Liberty that `make` built (build/lib), since `make test`
builds first.
"""

import os
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from char import grid_check, liberty_read, pulse, specify
from char.characterise import lef_area, read_settings, toggle_results
from char.corners import read_corners
from char.errors import CharError
from char.liberty import toggle_cell
from char.deck import edges_pwl, ramp_time
from char.spice import parse_results, run_deck, shared_session, spiceinit, subckt_ports

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TT_LIB = REPO / "build/lib/slices_tt_1p20V_25C.lib"
NETLIST = REPO / "build/extracted/cnt_tspc.spice"
MODELS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

RC_DECK = """* RC step
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 5n
.meas tran t_half when v(b)=0.5 rise=1
.meas tran t_never when v(b)=2 rise=1
.end
"""


# -- ngspice runs --------------------------------------------------------

def test_measurement_that_never_crosses_fails_as_printed(tmp_path):
    """ngspice prints '.meas tran t_never ... failed!'; the error says so,
    not that a threshold was never crossed."""
    with pytest.raises(CharError, match="measurement t_never did not come out: ngspice printed failed") as err:
        run_deck(tmp_path / "run", RC_DECK, ["t_half", "t_never"], PDK_ROOT)
    assert "run/deck.sp" in str(err.value) and "threshold" not in str(err.value)


def test_measurement_that_crosses_is_read(tmp_path):
    r = run_deck(tmp_path / "run", RC_DECK, ["t_half"], PDK_ROOT)
    # 1 V ramp over 1 ns into 1 ns RC: b reaches 0.5 V about 1.3 ns in
    assert 1.0e-9 < r["t_half"] < 2.0e-9


def test_ngspice_error_fails(tmp_path):
    deck = RC_DECK.replace("c1 b 0 1p", "m1 b a 0 0 no_such_model w=1u l=1u")
    with pytest.raises(CharError):
        run_deck(tmp_path / "run", deck, ["t_half"], PDK_ROOT)


def test_results_parser_reads_trailing_text_and_marks_failed():
    log = ("d0 = 2.5e-10 targ= 3e-10 trig= 5e-11\n .meas tran x when v(b)=2 rise=1 failed!\n"
           "q1 = -1.0e-14 from= 0 to= 1\np2 =   failed\n")
    assert parse_results(log) == {"d0": 2.5e-10, "q1": -1.0e-14, "x": "failed", "p2": "failed"}


@pytest.mark.parametrize("value,number", [("1.25e-9", 1.25e-9), ("1.25E+01", 12.5), ("-3", -3.0),
                                          (".5", 0.5), ("7.", 7.0)])
def test_whole_number_is_read(value, number):
    assert parse_results(f"delay = {value} targ= 1e-9\n")["delay"] == number


@pytest.mark.parametrize("value", ["1.25e-", "1.25e", "1.25e+", "1.2.5", "1.25e-9,"])
def test_cut_number_is_refused_naming_deck_and_line(value):
    with pytest.raises(CharError, match=rf"x/deck.sp, line 2: 'delay = {re.escape(value)}'"):
        parse_results(f"t_half = 1.2e-9\ndelay = {value}\n", "x/deck.sp")


def fake_ngspice(monkeypatch, stdout):
    """run_deck's ngspice replaced by one that prints STDOUT and exits 0."""
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout, "")
    monkeypatch.setattr("char.spice.subprocess.run", run)


def test_cut_exponent_from_ngspice_fails_naming_the_deck(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Measurements for Transient Analysis\n\ndelay = 1.25e-\n")
    with pytest.raises(CharError, match=r"run/deck.sp: run.log, line 3: 'delay = 1.25e-'"):
        run_deck(tmp_path / "run", RC_DECK, ["delay"], PDK_ROOT)


@pytest.mark.parametrize("printed", ["nan", "-nan", "inf"])
def test_nan_is_named_as_printed(tmp_path, monkeypatch, printed):
    fake_ngspice(monkeypatch, f"t_half = 1.2e-9\ndelay = {printed}\n")
    with pytest.raises(CharError, match=rf"measurement delay did not come out: ngspice printed {printed} "):
        run_deck(tmp_path / "run", RC_DECK, ["t_half", "delay"], PDK_ROOT)


def test_missing_output_is_named(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "t_half = 1.2e-9\n")
    with pytest.raises(CharError, match="measurement delay did not come out: no output") as err:
        run_deck(tmp_path / "run", RC_DECK, ["t_half", "delay"], PDK_ROOT)
    assert "threshold" not in str(err.value)


# -- one ngspice session for a series of decks ---------------------------

def rc_deck(c_pf=1.0, ramp_ns=1.0, level=0.5, extra=""):
    return (f"* RC step, {c_pf:g} pF\nv1 a 0 pwl(0 0 {ramp_ns:g}n 1)\nr1 a b 1k\nc1 b 0 {c_pf:g}p\n{extra}"
            f".tran 10p 5n\n.meas tran t_cross trig v(a) val=0.5 rise=1 targ v(b) val={level:g} rise=1\n"
            f".meas tran v_end find v(b) at=4n\n.end\n")


def test_session_gives_the_batch_figures(tmp_path):
    """Decks that differ in a capacitor, a PWL source and their .meas lines:
    the same numbers, bit for bit, in one session as in a run each, and one
    ngspice start (session.sp) for them all."""
    decks = [rc_deck(), rc_deck(c_pf=2.0), rc_deck(ramp_ns=0.2, level=0.3), rc_deck()]
    batch = [run_deck(tmp_path / f"batch{k}", d, ["t_cross", "v_end"], PDK_ROOT) for k, d in enumerate(decks)]
    with shared_session(PDK_ROOT):
        shared = [run_deck(tmp_path / f"shared{k}", d, ["t_cross", "v_end"], PDK_ROOT)
                  for k, d in enumerate(decks)]
    assert shared == batch
    assert len({round(r["t_cross"], 13) for r in batch}) == 3
    assert [k for k in range(len(decks)) if (tmp_path / f"shared{k}/session.sp").exists()] == [0]


def test_sessions_for_two_circuits_taking_turns(tmp_path):
    """A second circuit gets a session of its own, and the first keeps its."""
    decks = [rc_deck(), rc_deck(extra="r2 b 0 10k\n"), rc_deck(c_pf=2.0)]
    batch = [run_deck(tmp_path / f"b{k}", d, ["v_end"], PDK_ROOT) for k, d in enumerate(decks)]
    with shared_session(PDK_ROOT):
        shared = [run_deck(tmp_path / f"s{k}", d, ["v_end"], PDK_ROOT) for k, d in enumerate(decks)]
    assert shared == batch and batch[1]["v_end"] < 0.95 * batch[0]["v_end"]
    assert [k for k in range(3) if (tmp_path / f"s{k}/session.sp").exists()] == [0, 1]


def test_session_measurement_that_fails_is_named(tmp_path):
    with shared_session(PDK_ROOT), pytest.raises(CharError, match="t_cross did not come out: ngspice printed failed"):
        run_deck(tmp_path / "s", rc_deck(level=2.0), ["t_cross"], PDK_ROOT)


def test_session_on_a_broken_circuit_fails(tmp_path):
    deck = rc_deck().replace("c1 b 0 1p", "x1 b 0 no_such_cell")
    with shared_session(PDK_ROOT), pytest.raises(CharError, match="unknown subckt"):
        run_deck(tmp_path / "s", deck, ["v_end"], PDK_ROOT)


# -- the input ramp, by hand and in ngspice ---------------------------------

def pwl_points(text):
    words = text[text.index("(") + 1:text.rindex(")")].split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]


@pytest.mark.parametrize("slew,full", [(0.01, 0.016667), (0.06, 0.1), (0.15, 0.25), (1.0, 1.666667)])
def test_ramp_takes_the_slew_over_0_6_from_0_to_100_percent(slew, full):
    """The library's slew runs from 20 to 80 %, so a straight ramp takes
    slew / 0.6 from rail to rail (FULL, worked out by hand)."""
    points = pwl_points(edges_pwl(1.2, 0, [(0.3, ramp_time(slew)), (5.0, ramp_time(slew))]))
    assert [v for _, v in points] == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert points[2][0] - points[1][0] == pytest.approx(full, abs=1e-5)
    assert points[4][0] - points[3][0] == pytest.approx(full, abs=1e-5)


@pytest.mark.parametrize("slew", [0.01, 0.06, 1.0])
def test_simulated_ramp_has_the_slew_from_20_to_80_percent(tmp_path, slew):
    """The deck's ramp in ngspice, read at 20 and 80 % of vdd on both edges:
    the slew within 1 %. A ramp made for 10-90 % would read 0.75 of it."""
    vdd, ramp = 1.2, ramp_time(slew)
    lines = ["* the input ramp alone", f"va a 0 {edges_pwl(vdd, 0, [(0.3, ramp), (0.6 + ramp, ramp)])}",
             "ra a 0 1k", f".tran {ramp / 100:.6g}n {0.9 + 2 * ramp:.6g}n 0 {ramp / 100:.6g}n"]
    for sense, (a, b) in (("rise", (0.2, 0.8)), ("fall", (0.8, 0.2))):
        lines.append(f".meas tran s_{sense} trig v(a) val={a * vdd:.6g} {sense}=1 "
                     f"targ v(a) val={b * vdd:.6g} {sense}=1")
    r = run_deck(tmp_path / "ramp", "\n".join(lines + [".end", ""]), ["s_rise", "s_fall"], PDK_ROOT)
    assert r["s_rise"] * 1e9 == pytest.approx(slew, rel=0.01)
    assert r["s_fall"] * 1e9 == pytest.approx(slew, rel=0.01)


def test_missing_kit_model_fails():
    with pytest.raises(CharError, match="kit device model not found"):
        spiceinit("/no/such/pdk")


# -- netlists ------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="not found"):
        subckt_ports(tmp_path / "none.spice", "cnt_tspc")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y VDD VSS\n.ends other\n")
    with pytest.raises(CharError, match="no .subckt cnt_tspc"):
        subckt_ports(path, "cnt_tspc")


def test_garbled_netlist_without_ends_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cnt_tspc CI Q QN\n+ VDD VSS\nX0 VSS CI c3 VSS sg13_lv_nmos w=0.74u l=0.13u\n")
    with pytest.raises(CharError, match="no .ends"):
        subckt_ports(path, "cnt_tspc")


def test_ports_with_continuation_line(tmp_path):
    path = tmp_path / "ok.spice"
    path.write_text(".subckt cnt_tspc CI Q QN\n+ VDD VSS\n.ends cnt_tspc\n")
    assert subckt_ports(path, "cnt_tspc") == ["CI", "Q", "QN", "VDD", "VSS"]


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("MACRO x\n  CLASS CORE ;\nEND x\n")
    with pytest.raises(CharError, match="no SIZE"):
        lef_area(path, "x")


# -- settings and corners -----------------------------------------------

def write_settings(tmp_path, grid):
    path = tmp_path / "cells.toml"
    path.write_text(f"[grid]\n{grid}\n[cell.x]\nkind = \"physical\"\n")
    return path


@pytest.mark.parametrize("grid", [
    "slew_ns = [0.1, 0.05]\nload_pf = [0.001]\nwidth_slew_ns = [0.1]",     # falling
    "slew_ns = [0.0, 0.05]\nload_pf = [0.001]\nwidth_slew_ns = [0.1]",     # zero
    "slew_ns = [0.05]\nwidth_slew_ns = [0.1]",                             # missing
    "slew_ns = [0.05\nload_pf = [0.001]",                                  # garbled
])
def test_bad_grid_fails(tmp_path, grid):
    with pytest.raises(CharError):
        read_settings(write_settings(tmp_path, grid))


def test_grid_file_replaces_the_grid(tmp_path):
    """--grid (a trial build): the file's [grid] replaces
    the settings' own, and the cells stay."""
    settings = write_settings(tmp_path, "slew_ns = [0.1, 0.2]\nload_pf = [0.001]\nwidth_slew_ns = [0.1]")
    quick = REPO / "tests/cases/char/quick_grid.toml"
    grid, cells = read_settings(settings, quick)
    assert grid["slew_ns"] == [0.06, 0.15] and grid["load_pf"] == [0.005, 0.012] and list(cells) == ["x"]


@pytest.mark.parametrize("text", ["[grid]\nslew_ns = [0.4, 0.06]\nload_pf = [0.005]\nwidth_slew_ns = [0.1]",
                                  "[grid]\nslew_ns = [0.06\n", ""])
def test_bad_grid_file_fails_naming_it(tmp_path, text):
    settings = write_settings(tmp_path, "slew_ns = [0.1]\nload_pf = [0.001]\nwidth_slew_ns = [0.1]")
    grid_file = tmp_path / "grid.toml"
    grid_file.write_text(text)
    with pytest.raises(CharError, match="grid.toml"):
        read_settings(settings, grid_file)


def test_missing_grid_file_fails(tmp_path):
    settings = write_settings(tmp_path, "slew_ns = [0.1]\nload_pf = [0.001]\nwidth_slew_ns = [0.1]")
    with pytest.raises(CharError, match="none.toml"):
        read_settings(settings, tmp_path / "none.toml")


def test_unknown_kind_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[grid]\nslew_ns = [0.1]\nload_pf = [0.001]\nwidth_slew_ns = [0.1]\n"
                    "[cell.x]\nkind = \"latch\"\n")
    with pytest.raises(CharError, match="kind must be"):
        read_settings(path)


def test_corners_are_the_specifications():
    c = read_corners(REPO / "signoff/slices.limits.toml")
    assert (c["tt"].vdd, c["tt"].temp, c["tt"].lib_name) == (1.2, 25, "slices_tt_1p20V_25C")
    assert (c["ss"].vdd, c["ss"].temp, c["ss"].res) == (1.08, 125, "wcs")
    assert c["ss"].lib_name == "slices_ss_1p08V_125C"


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nvdd = 1.2\n")     # no process, no temp
    with pytest.raises(CharError, match="corner tt"):
        read_corners(path)


# -- worst cases, in both orders -------------------------------------------

@pytest.mark.parametrize("values", [[0.10, 0.12], [0.12, 0.10]])
def test_worst_pulse_width_is_the_greatest(values):
    assert pulse.worst(values) == 0.12


def test_worst_of_nothing_fails():
    with pytest.raises(CharError):
        pulse.worst([])


def synthetic_done(width, cap_rise):
    """Finished jobs of a one-slew, one-load toggle cell with the given
    least pulse width and clock-rise charges per state."""
    point = {"delay_rise": 0.2, "delay_fall": 0.1, "slew_rise": 0.03, "slew_fall": 0.02,
             "energy_rise": 0.02, "energy_fall": 0.01, "clock_fall_energy": {1: 0.01, 0: 0.008},
             "clock_cap_rise": cap_rise, "clock_cap_fall": [0.007, 0.007]}
    done = {("arc", "Q", 0, 0): point, ("leakage",): {(0, 0): 1.0, (1, 1): 2.0, (0, 1): 3.0, (1, 0): 4.0}}
    for high in (True, False):
        done[("pulse", high, 0)] = width
    return done


@pytest.mark.parametrize("caps", [[0.007, 0.008], [0.008, 0.007]])
def test_cell_pulse_width_and_clock_cap(caps):
    settings = {"clock": "CI", "state_net": "z", "outputs": {"Q": "IQ"}}
    grid = {"slew_ns": [0.06], "load_pf": [0.005], "width_slew_ns": [0.06]}
    r = toggle_results(settings, grid, synthetic_done(0.13, caps))
    assert r["least_pulse_width"]["high"] == [0.13]
    assert r["pulse_width"]["high"] == [pulse.liberty_width(0.13)]
    assert r["clock_cap"]["rise"] == 0.008


def fake_pulse_works(least, runs):
    """works() of char/pulse.py for a bit that needs LEAST[state] ns."""
    def works(bench, cell, slew, width, high, state, loads_pf, folder):
        runs.append((state, width))
        return width >= least[state]
    return works


@pytest.mark.parametrize("least", [{0: 0.10, 1: 0.13}, {0: 0.13, 1: 0.10}])
def test_least_pulse_width_is_the_worse_state(monkeypatch, least):
    """Widths that work from both states: the greater state's least width,
    to the bisection's step (the upper end / 256), from either order, in
    fewer runs than a bisection for each state (2 x 9)."""
    runs = []
    monkeypatch.setattr(pulse, "works", fake_pulse_works(least, runs))
    width = pulse.least_width(SimpleNamespace(cell="x"), {}, 0.06, True, {}, Path("x"))
    step = (pulse.FIRST_TRY_NS + 0.1) / 2 ** pulse.STEPS
    assert 0.13 <= width < 0.13 + step
    assert len(runs) <= 14


def test_pulse_width_that_never_works_fails(monkeypatch):
    monkeypatch.setattr(pulse, "works", fake_pulse_works({0: 0.1, 1: 99.0}, []))
    with pytest.raises(CharError, match="from state 1: no pulse width found"):
        pulse.least_width(SimpleNamespace(cell="x"), {}, 0.06, True, {}, Path("x"))


def test_liberty_width_margin_rounds_up():
    assert pulse.liberty_width(0.100) == 0.115       # MARGIN 1.15
    assert pulse.liberty_width(0.1001) == 0.116      # up to the next whole ps


def test_leakage_states_name_clock_and_output():
    settings = {"clock": "CI", "state_net": "z", "outputs": {"Q": "IQ", "QN": "IQN"}}
    grid = {"slew_ns": [0.06], "load_pf": [0.005], "width_slew_ns": [0.06]}
    table = {"delay_rise": [[0.2]], "delay_fall": [[0.1]], "slew_rise": [[0.03]],
             "slew_fall": [[0.02]], "energy_rise": [[0.02]], "energy_fall": [[0.01]]}
    data = {"area": 36.288, "leakage": {(0, 0): 1.0, (0, 1): 2.0, (1, 0): 3.0, (1, 1): 4.0},
            "clock_cap": {"rise": 0.008, "fall": 0.007}, "clock_fall_energy": {"1": [0.01], "0": [0.008]},
            "pulse_width": {"high": [0.12], "low": [0.1]}, "tables": {"Q": table, "QN": table}}
    text = "\n".join(toggle_cell("cnt_tspc", settings, data, grid))
    for when, value in (("!CI&!Q", 1), ("!CI&Q", 2), ("CI&!Q", 3), ("CI&Q", 4)):
        assert re.search(rf'when : "{re.escape(when)}";\s*value : {value};', text), when


# -- the grid bar, just past each limit ----------------------------------

@pytest.mark.parametrize("table,ngspice,ok", [
    (0.1050, 0.100, True), (0.1051, 0.100, False),     # 5 % of 100 ps
    (0.0951, 0.100, True), (0.0949, 0.100, False),
    (0.0220, 0.020, True), (0.0221, 0.020, False),     # 2 ps where 5 % is less
    (0.0181, 0.020, True), (0.0179, 0.020, False),
])
def test_grid_bar(table, ngspice, ok):
    assert grid_check.within(table, ngspice) is ok


def test_interpolation_at_points_and_centre():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert grid_check.interpolate([0.1, 0.3], [1.0, 2.0], rows, 0.3, 1.0) == 3.0
    assert grid_check.interpolate([0.1, 0.3], [1.0, 2.0], rows, 0.2, 1.5) == pytest.approx(2.75)
    with pytest.raises(CharError):
        grid_check.interpolate([0.1, 0.3], [1.0, 2.0], rows, 0.4, 1.5)
    assert grid_check.interpolate_1d([0.1, 0.3], [1.0, 3.0], 0.15) == pytest.approx(1.5)


# -- Liberty reader and specify -----------------------------------------

def test_garbled_liberty_fails_with_line(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) {\n  cell (a) {\n    area : 1.0\n  }\n}\n")    # no ';'
    with pytest.raises(CharError, match=r"bad.lib:\d+"):
        liberty_read.read(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharError, match="not found"):
        liberty_read.read(tmp_path / "none.lib")


def edge_table(lib, pin, kind):
    cell = lib.one("cell", "cnt_tspc")
    timing = [t for t in cell.one("pin", pin).find("timing")
              if t.attrs.get("timing_type") == "rising_edge"][0]
    return timing.one(kind)


def test_specify_delays_are_the_tables_at_the_reference_point(tmp_path):
    out = tmp_path / "cnt_tspc.v"
    specify.write_model(TT_LIB, "cnt_tspc", out, REPO / "cells/cnt_tspc/cnt_tspc.v")
    lib = liberty_read.read(TT_LIB)
    text = out.read_text()
    for pin, other in (("Q", "QN"), ("QN", "Q")):
        rise, fall = (edge_table(lib, pin, k) for k in ("cell_rise", "cell_fall"))
        i = liberty_read.numbers(rise.attrs["index_1"]).index(specify.REF_SLEW)
        j = liberty_read.numbers(rise.attrs["index_2"]).index(specify.REF_LOAD)
        want = (f"(posedge CI => ({pin} : {other})) = "
                f"({liberty_read.table_value(rise, i, j):.3f}, {liberty_read.table_value(fall, i, j):.3f});")
        assert want in text
    assert "always @(posedge CI) state <= ~state;" in text      # the function is kept


def test_specify_point_off_the_grid_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(specify, "REF_LOAD", 0.0061)
    with pytest.raises(CharError, match="not on index_2"):
        specify.write_model(TT_LIB, "cnt_tspc", tmp_path / "x.v", REPO / "cells/cnt_tspc/cnt_tspc.v")


def test_specify_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(CharError):
        specify.write_model(TT_LIB, "no_cell", tmp_path / "x.v", REPO / "cells/cnt_tspc/cnt_tspc.v")


# -- second simulation and hand calculation --------------------------------

def test_ci_to_q_delay_against_a_separate_deck(tmp_path):
    """The tt tables at slew 60 ps, load 5 fF against a deck written apart
    from char/ (a 1 ps step, 5 ns phases): each edge within 5 % or 2 ps,
    which also catches a rise and fall swapped (they differ by 27 % here)."""
    deck = (REPO / "tests/cases/char/ci_to_q_tt.sp").read_text()
    deck = deck.replace("MODELS", str(MODELS)).replace("NETLIST", str(NETLIST))
    (tmp_path / ".spiceinit").write_text(spiceinit(PDK_ROOT))
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    r = parse_results(done.stdout)
    assert all(k in r for k in ("ci_q_rise", "ci_q_fall", "ci_fall_charge_q1", "ci_fall_charge_q0")), \
        done.stdout[-2000:]
    lib = liberty_read.read(TT_LIB)
    for kind, name in (("cell_rise", "ci_q_rise"), ("cell_fall", "ci_q_fall")):
        t = edge_table(lib, "Q", kind)
        i = liberty_read.numbers(t.attrs["index_1"]).index(0.06)
        j = liberty_read.numbers(t.attrs["index_2"]).index(0.005)
        table_ns, deck_ns = liberty_read.table_value(t, i, j), r[name] * 1e9
        assert grid_check.within(table_ns, deck_ns), (kind, table_ns, deck_ns)
    # CI's falling-edge energy, which signoff's arcs check notes as not
    # simulated: the supply's energy over each falling CI against the
    # Liberty's fall_power of the same state, within 8 % (the two states
    # differ by 19 % at tt, so swapped states fail).
    ci = lib.one("cell", "cnt_tspc").one("pin", "CI")
    for when, name in (("Q", "ci_fall_charge_q1"), ("!Q", "ci_fall_charge_q0")):
        power = [p for p in ci.find("internal_power") if p.attrs.get("when") == when][0].one("fall_power")
        i = liberty_read.numbers(power.attrs["index_1"]).index(0.06)
        table_fj = liberty_read.table_value(power, i) * 1e3
        deck_fj = -1.2 * r[name] * 1e15
        assert abs(table_fj - deck_fj) <= 0.08 * deck_fj, (when, table_fj, deck_fj)


EPS0 = 8.854e-12            # F/m
TOX_N, TOX_P = 2.2404e-9, 1.9704e-9     # m: toxo of sg13_lv_nmos, sg13_lv_pmos (the kit's
                                        # PSP model cards, sg13g2_moslv_mod.lib), epsroxo 3.9
LOV_N, LOV_P = 29.4e-9, 25.3e-9         # m: lov, the gate overlap on each side (same cards)


def gate_cap_on(schematic, net):
    """(gate-area capacitance fF, overlap capacitance fF) of the devices
    whose gate is NET in SCHEMATIC: Cox W L and 2 Cox W Lov each."""
    area = overlap = 0.0
    for line in Path(schematic).read_text().splitlines():
        w = line.split()
        if not w or not w[0].upper().startswith("X") or len(w) < 6 or w[2] != net:
            continue
        size = dict(x.split("=") for x in w[6:] if "=" in x)
        width, length = float(size["w"].rstrip("u")), float(size["l"].rstrip("u"))   # um
        tox, lov = (TOX_N, LOV_N) if "nmos" in w[5] else (TOX_P, LOV_P)
        cox = 3.9 * EPS0 / tox * 1e3                                   # fF/um2
        area += cox * width * length
        overlap += cox * width * 2 * lov * 1e6
    return area, overlap


def wire_cap_on(netlist, net):
    """Sum of the extracted coupling capacitors on NET (fF)."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if w and w[0].startswith("Cw") and net in (w[1], w[2]):
            total += float(w[3]) * 1e15
    return total


def test_ci_capacitance_against_gate_area():
    """Charge over swing lies between the wiring plus half the gate-area
    capacitance (the gate is in depletion below its threshold, about a third
    of the swing) and the wiring plus the full gate area and overlaps:
    7.3 to 14.8 fF, so a factor of 2 either way falls out."""
    area, overlap = gate_cap_on(REPO / "cells/cnt_tspc/cnt_tspc.spice", "CI")
    wire = wire_cap_on(NETLIST, "CI")
    assert 7.4 < area < 8.5 and 2.0 < wire < 4.5        # the hand figures: 7.95 and 3.34 fF
    pin = liberty_read.read(TT_LIB).one("cell", "cnt_tspc").one("pin", "CI")
    cap_ff = float(pin.attrs["capacitance"]) * 1e3
    assert wire + 0.5 * area <= cap_ff <= wire + area + overlap, (cap_ff, wire, area, overlap)


# -- datasheet -------------------------------------------------------------

def test_datasheet_energy_per_toggle_by_hand():
    """At a grid point of our tables the datasheet's energy per toggle is
    (Q's rise_power + fall_power) / 2 plus the mean of CI's fall_power in
    its two states, read here straight from the values."""
    from char import datasheet
    lib = liberty_read.read(TT_LIB)
    cell = lib.one("cell", "cnt_tspc")
    q_power = [p for p in cell.one("pin", "Q").find("internal_power")][0]
    i = liberty_read.numbers(q_power.one("rise_power").attrs["index_1"]).index(0.06)
    j = liberty_read.numbers(q_power.one("rise_power").attrs["index_2"]).index(0.005)
    toggle = (liberty_read.table_value(q_power.one("rise_power"), i, j)
              + liberty_read.table_value(q_power.one("fall_power"), i, j)) / 2
    quiet = [liberty_read.table_value(p.one("fall_power"), i)
             for p in cell.one("pin", "CI").find("internal_power")]
    assert len(quiet) == 2
    want_fj = (toggle + sum(quiet) / 2) * 1e3
    _, rise, fall, energy, _ = datasheet.figures(lib, "cnt_tspc", "CI", "Q", ["!Q", "Q"], "tt")
    assert energy == pytest.approx(want_fj, rel=1e-9)
    assert rise == pytest.approx(1e3 * liberty_read.table_value(edge_table(lib, "Q", "cell_rise"), i, j))


def test_datasheet_missing_state_fails():
    from char import datasheet
    lib = liberty_read.read(TT_LIB)
    with pytest.raises(CharError, match="no internal_power when"):
        datasheet.figures(lib, "cnt_tspc", "CI", "Q", ["!Q", "Q&CI"], "tt")
