"""Tests of char/ for cnt_sh (kind shift) and col_tbuf (kind tbuf): their
settings, sequences and bisections on bad input, the worst cases they pick
in both orders, their Liberty, specify and datasheet rows, and one figure
of each new kind against a second simulation or a hand calculation:

- cnt_sh's SCK-to-Q delays at slew 60 ps, load 5 fF, tt, against
  tests/cases/char/sck_to_q_tt.sp, a deck written apart from char/;
- cnt_sh's D setup to SCK (D rising, both slews 60 ps, tt): in
  tests/cases/char/d_setup_tt.sp the bit takes D with D at the Liberty's
  setup before SCK, and keeps its old value 30 % short of it;
- col_tbuf's OE-to-Z enable delays at slew 60 ps, load 5 fF, tt, against
  tests/cases/char/oe_to_z_tt.sp;
- col_tbuf's OE-to-Z disable delays and turn-off times (three_state_disable,
  which signoff does not simulate) at OE slews 60 and 150 ps, tt, against
  tests/cases/char/oe_disable_tt.sp;
- col_tbuf's OE energies (Z's internal_power from OE and OE's own, which
  signoff does not simulate) at slew 60 ps, load 5 fF, tt, against
  tests/cases/char/oe_energy_tt.sp;
- col_tbuf's Z capacitance with the driver off against a hand sum: the
  drain junction and gate overlap capacitance of its two output devices
  (tests/cases/char/z_off_devices_tt.sp, those two devices alone) plus the
  wiring capacitance on Z in the extracted netlist.

These read the Liberty and the netlists that `make` built (build/lib,
build/extracted), as tests/test_char.py does; CHAR_TEST_BUILD names another
build folder (a trial run of char/ outside the build).
"""

import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from char import datasheet, grid_check, leakage, liberty_read, setup_hold, shift, specify, tbuf
from char.characterise import read_settings
from char.corners import read_corners
from char.deck import Bench
from char.errors import CharError
from char.liberty import statetable, write_library
from char.sequence import Event, run_sequence, sequence_deck
from char.spice import parse_results, spiceinit

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
BUILD = Path(os.environ.get("CHAR_TEST_BUILD", REPO / "build"))
TT_LIB = BUILD / "lib/slices_tt_1p20V_25C.lib"
SH_NETLIST = BUILD / "extracted/cnt_sh.spice"
TB_NETLIST = BUILD / "extracted/col_tbuf.spice"
MODELS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

SH = {"kind": "shift", "clock": "CI", "shift_clock": "SCK", "data": "D", "mode": "LOAD", "mode_n": "LOADN",
      "state_net": "Z", "state_is": "IQN", "outputs": {"Q": "IQ", "QN": "IQN"},
      "count_side": {"SCK": 0, "D": 0}, "shift_side": {"CI": 0}}
TB = {"kind": "tbuf", "input": "A", "enable": "OE", "output": "Z"}
GRID = {"slew_ns": [0.01, 0.06], "load_pf": [0.0005, 0.005], "width_slew_ns": [0.01, 0.06]}


# -- settings ----------------------------------------------------------------

def settings_file(tmp_path, body):
    path = tmp_path / "cells.toml"
    path.write_text("[grid]\nslew_ns = [0.06]\nload_pf = [0.005]\nwidth_slew_ns = [0.06]\n" + body)
    return path


def shift_toml(**change):
    s = dict(SH, **change)
    def value(v):
        if isinstance(v, dict):
            return "{" + ", ".join(f'{k} = {value(x)}' for k, x in v.items()) + "}"
        return f'"{v}"' if isinstance(v, str) else str(v)
    return "[cell.cnt_sh]\n" + "".join(f"{k} = {value(v)}\n" for k, v in s.items() if v is not None)


def test_shift_settings_are_read(tmp_path):
    _, cells = read_settings(settings_file(tmp_path, shift_toml()))
    assert cells["cnt_sh"]["state_is"] == "IQN"


@pytest.mark.parametrize("change,message", [
    ({"data": None}, "missing key data"),
    ({"shift_side": None}, "missing key shift_side"),
    ({"state_is": "Z"}, "state_is must be IQ or IQN"),
    ({"outputs": {"QN": "IQN"}}, "needs an output with function IQ"),
    ({"count_side": {"SCK": 0}}, "count_side must give D and SCK"),
    ({"count_side": {"SCK": 0, "D": 2}}, "count_side must give"),
    ({"shift_side": {"CI": 0, "D": 1}}, "shift_side must give CI"),
    ({"mode_n": "LOAD"}, "must differ"),
])
def test_bad_shift_settings_fail(tmp_path, change, message):
    with pytest.raises(CharError, match=message):
        read_settings(settings_file(tmp_path, shift_toml(**change)))


def test_tbuf_settings_need_their_pins(tmp_path):
    path = settings_file(tmp_path, '[cell.col_tbuf]\nkind = "tbuf"\ninput = "A"\noutput = "Z"\n')
    with pytest.raises(CharError, match="missing key enable"):
        read_settings(path)


def test_repository_settings_hold_both_cells():
    _, cells = read_settings(REPO / "char/cells.toml")
    assert cells["cnt_sh"]["kind"] == "shift" and cells["col_tbuf"]["kind"] == "tbuf"


# -- sequences and rests on a resistor "cell" (no transistor) -------------------

@pytest.fixture
def rbuf(tmp_path):
    """A bench around a cell of two resistors: Z follows A."""
    path = tmp_path / "rbuf.spice"
    path.write_text(".subckt rbuf A Z VDD VSS\nr1 A Z 1k\nr2 Z VSS 1000meg\n.ends rbuf\n")
    return Bench("rbuf", path, read_corners(REPO / "signoff/slices.limits.toml")["tt"], PDK_ROOT)


def test_event_on_a_pin_without_source_fails(rbuf):
    with pytest.raises(CharError, match="has no source"):
        sequence_deck(rbuf, "t", {"A": 0}, [Event({"B": 1}, {})], 0.06, {"Z": 0.001})


def test_event_that_moves_nothing_fails(rbuf):
    with pytest.raises(CharError, match="leaves A at 0"):
        sequence_deck(rbuf, "t", {"A": 0}, [Event({"A": 0}, {})], 0.06, {"Z": 0.001})


def test_output_off_its_expected_level_fails(rbuf, tmp_path):
    with pytest.raises(CharError, match="not within 10 %"):
        run_sequence(rbuf, "t", {"A": 0}, [Event({"A": 1}, {"Z": 0})], 0.06, {"Z": 0.001}, tmp_path / "run")


def test_sequence_reads_delay_and_charge(rbuf, tmp_path):
    """1 kohm into 1 pF: a delay near R C ln 2 (0.69 ns) after a 60 ps slew,
    and the source's charge over swing is the capacitor's 1 pF (the 1 Gohm
    to VSS takes 0.1 fC more over the window)."""
    w = run_sequence(rbuf, "t", {"A": 0}, [Event({"A": 1}, {"Z": 1}, ("A", "Z"))], 0.06, {"Z": 1.0},
                     tmp_path / "run")
    assert 0.6 < w[0]["delay"] < 0.8
    assert w[0]["charge"]["A"] == pytest.approx(1.0, rel=0.02)


def test_first_rest_that_moves_fails(rbuf):
    with pytest.raises(CharError, match="first rest is the power-up state"):
        leakage.rests_deck(rbuf, "t", {"A": 0}, [], [({"A": 1}, {})])


def test_later_rest_that_moves_nothing_fails(rbuf):
    with pytest.raises(CharError, match="first rest is the power-up state"):
        leakage.rests_deck(rbuf, "t", {"A": 0}, [], [({}, {}), ({}, {})])


# -- setup and hold bisection ------------------------------------------------

BENCH = SimpleNamespace(cell="cnt_sh")       # all that least_time reads of a bench besides works()


def fake_works(threshold, calls):
    def works(bench, cell, kind, edge, d_slew, clk_slew, t, folder):
        calls.append(t)
        return t >= threshold
    return works


@pytest.mark.parametrize("threshold,runs", [(0.0423, 9), (-0.0615, 9), (0.2874, 16), (-0.15, 18)])
def test_bisection_finds_the_least_time(monkeypatch, threshold, runs):
    """Inside the first bracket (-0.1 to 0.25 ns at these slews) no end is
    tried; past either end the end is tried, pushed out and the bisection
    run again. The times are a bisection's with its ends tried first
    (11 and 11, 11 and 12 runs)."""
    calls = []
    monkeypatch.setattr(setup_hold, "works", fake_works(threshold, calls))
    t = setup_hold.least_time(BENCH, {}, "setup", 1, 0.06, 0.06, Path("x"))
    assert threshold <= t <= threshold + max(1e-3, 0.02 * abs(t)) + 1e-12
    assert len(calls) == runs


def test_bisection_without_a_working_end_fails(monkeypatch):
    monkeypatch.setattr(setup_hold, "works", fake_works(1e9, []))
    with pytest.raises(CharError, match="no setup time found"):
        setup_hold.least_time(BENCH, {}, "setup", 1, 0.06, 0.06, Path("x"))


def test_bisection_without_a_failing_end_fails(monkeypatch):
    monkeypatch.setattr(setup_hold, "works", fake_works(-1e9, []))
    with pytest.raises(CharError, match="no failing end"):
        setup_hold.least_time(BENCH, {}, "hold", 0, 0.06, 0.06, Path("x"))


@pytest.mark.parametrize("least,figure", [
    (0.100, 0.115), (0.1001, 0.116),          # MARGIN 1.15, up to a whole ps
    (-0.100, -0.085), (-0.1001, -0.085),      # toward the safe side when negative
    (0.0, 0.0),
])
def test_constraint_margin(least, figure):
    assert setup_hold.liberty_time(least) == pytest.approx(figure)


# -- results: worst cases in both orders ---------------------------------------

def shift_done(grid, sck_rise_caps=(0.010, 0.011), load_caps=(0.003, 0.004), count_caps=(0.0105, 0.0106),
               setups=(0.08, 0.07)):
    """Finished runs of cnt_sh on GRID, keyed as shift.jobs makes them, the
    same at every grid point; SETUPS: D rising's and falling's least setup."""
    done = {}
    for key in shift.jobs(None, SH, grid, Path("w")):
        if key[0] == "constraint":
            done[key] = (setups[0] if key[2] else setups[1]) if key[1] == "setup" else -0.02
        elif key[0] == "pulse":
            done[key] = 0.12
        elif key[0] == "arc" and key[1] == "CI":
            done[key] = {"delay_rise": 0.17, "delay_fall": 0.2, "slew_rise": 0.06, "slew_fall": 0.04,
                         "energy_rise": 0.01, "energy_fall": 0.017, "clock_fall_energy": {1: 0.009, 0: 0.0105},
                         "clock_cap_rise": list(count_caps), "clock_cap_fall": [0.0105, 0.0105]}
        elif key[0] == "arc":
            done[key] = {"delay_rise": 0.17, "delay_fall": 0.2, "slew_rise": 0.06, "slew_fall": 0.04,
                         "energy_rise": 0.011, "energy_fall": 0.017}
        elif key[0] == "pins":
            caps = iter(sck_rise_caps)
            done[key] = {k: (0.001, next(caps) if k[:2] == ("SCK", "rise") else 0.005)
                         for _, k in shift.pin_events(SH) if k}
        elif key[0] == "mode":
            c = load_caps[key[2]]
            done[key] = {("LOAD", "fall"): (0.014 if key[2] == 0 else 0.0034, {"LOAD": c, "LOADN": 0.003}),
                         ("LOAD", "rise"): (0.005 if key[2] == 0 else 0.013, {"LOAD": c, "LOADN": 0.0025}),
                         ("D", "rise"): (-0.0002, {"D": 0.0005}), ("D", "fall"): (0.0002, {"D": 0.0005}),
                         ("SCK", "rise"): (-0.0004, {"SCK": 0.0013}), ("SCK", "fall"): (0.0004, {"SCK": 0.0013})}
        else:
            done[key] = {tuple(st.items()): 300.0 + k for k, (_, _, st) in enumerate(shift.leakage_rests(SH))}
    return done


ONE = {"slew_ns": [0.06], "load_pf": [0.005], "width_slew_ns": [0.06]}


@pytest.mark.parametrize("caps", [(0.010, 0.011), (0.011, 0.010)])
def test_shift_clock_capacitance_is_the_greater_state(caps):
    r = shift.results(SH, ONE, shift_done(ONE, sck_rise_caps=caps))
    assert r["caps"]["SCK"]["rise"] == 0.011


@pytest.mark.parametrize("caps", [(0.003, 0.004), (0.004, 0.003)])
def test_mode_pin_capacitance_is_the_greater_count_clock_level(caps):
    r = shift.results(SH, ONE, shift_done(ONE, load_caps=caps))
    assert r["caps"]["LOAD"]["rise"] == 0.004 and r["caps"]["LOAD"]["fall"] == 0.004


@pytest.mark.parametrize("caps", [(0.0105, 0.0107), (0.0107, 0.0105)])
def test_count_clock_capacitance_is_the_greater_state(caps):
    r = shift.results(SH, ONE, shift_done(ONE, count_caps=caps))
    assert r["caps"]["CI"]["rise"] == 0.0107


def test_mode_change_energy_is_shared_by_the_pair():
    """A mode change's energy, half on LOAD and half on LOADN (whose rise is
    LOAD's fall), kept apart by whether the bit's clock moves: LOAD falling
    with SCK high moves it where CI is low (0.014 pJ), LOAD rising with SCK
    low where CI is high (0.013 pJ)."""
    r = shift.results(SH, ONE, shift_done(ONE))
    moves, stays = r["power"]["LOAD"]["SCK^CI"], r["power"]["LOAD"]["!(SCK^CI)"]
    assert moves == {"fall": [pytest.approx(0.007)], "rise": [pytest.approx(0.0065)]}
    assert stays == {"fall": [pytest.approx(0.0017)], "rise": [pytest.approx(0.0025)]}
    assert r["power"]["LOADN"]["SCK^CI"] == {"rise": [pytest.approx(0.007)], "fall": [pytest.approx(0.0065)]}


def tbuf_done(grid, z_caps=(0.0026, 0.0027)):
    """Finished runs of col_tbuf on GRID, keyed as tbuf.jobs makes them."""
    done = {}
    for key in tbuf.jobs(None, TB, grid, Path("w")):
        if key[0] in ("arc", "enable"):
            done[key] = {"delay_rise": 0.08, "delay_fall": 0.09, "slew_rise": 0.03, "slew_fall": 0.03,
                         "energy_rise": 0.004, "energy_fall": 0.014, "cap_rise": 0.006, "cap_fall": 0.006,
                         "disable_energy": {"1": 0.0096, "0": 0.0088}, "off_energy_rise": -0.002,
                         "off_energy_fall": 0.003, "enable_cap_rise": 0.005, "enable_cap_fall": 0.0058}
        elif key[0] == "disable":
            done[key] = {"delay": 0.1 if key[2] == 0 else 0.06, "slew": 0.02}
        elif key[0] == "zcap":
            done[key] = {("rise", 0): z_caps[0], ("fall", 0): z_caps[1],
                         ("rise", 1): z_caps[1], ("fall", 1): z_caps[0]}
        else:
            done[key] = {"OE&!A": 184.0, "OE&A": 198.0, "!OE&!A": 116.0, "!OE&A": 87.0}
    return done


@pytest.mark.parametrize("caps", [(0.0026, 0.0027), (0.0027, 0.0026)])
def test_z_capacitance_is_the_greater_input_level(caps):
    r = tbuf.results(TB, ONE, tbuf_done(ONE, caps))
    assert r["caps"]["Z"] == {"rise": 0.0027, "fall": 0.0027}


@pytest.mark.parametrize("charges", [(0.0050, 0.0056), (0.0056, 0.0050)])
def test_enable_capacitance_is_the_greater_input_level(monkeypatch, charges):
    """OE's charge over swing on its rise: the greater of the runs with A
    high and A low, whichever holds it."""
    def fake_run(bench, title, start, events, slew, loads, folder, extra=()):
        level = start["A"]
        c = charges[level]
        return [{"energy": 0.001, "charge": {"OE": c}, "delay": 0.08, "slew": 0.03},
                {"energy": 0.001, "charge": {"OE": 0.004}}, {"energy": 0.001, "charge": {"A": 0.004}}]
    monkeypatch.setattr(tbuf, "run_sequence", fake_run)
    bench = SimpleNamespace(corner=SimpleNamespace(vdd=1.2))
    r = tbuf.measure_enable(bench, TB, 0.06, 0.005, Path("x"))
    assert r["enable_cap_rise"] == 0.0056


def test_disable_rise_is_zero_to_z():
    r = tbuf.results(TB, ONE, tbuf_done(ONE))
    assert r["tables"]["disable"]["delay_rise"] == [[0.1]] and r["tables"]["disable"]["delay_fall"] == [[0.06]]


# -- Liberty and specify from synthetic results -----------------------------------

def synthetic_lib(tmp_path, setups=(0.08, 0.07)):
    """A Liberty of cnt_sh and col_tbuf on GRID (2 x 2) from synthetic runs."""
    corner = read_corners(REPO / "signoff/slices.limits.toml")["tt"]
    results = {"cnt_sh": {"area": 36.288, **shift.results(SH, GRID, shift_done(GRID, setups=setups))},
               "col_tbuf": {"area": 18.144, **tbuf.results(TB, GRID, tbuf_done(GRID))}}
    path = tmp_path / "synthetic.lib"
    path.write_text(write_library(corner, GRID, {"cnt_sh": SH, "col_tbuf": TB}, results))
    return path


def test_statetable_marks_protocol_breaks_x():
    rows = "\n".join(statetable(SH))
    assert 'statetable ("CI SCK LOAD LOADN D", "IQ")' in rows
    assert "L H R F - : - : X" in rows and "H L F R - : - : X" in rows
    assert rows.index(": X") < rows.index("- R H L H : - : H")      # the first matching row wins


def test_synthetic_liberty_reads_back(tmp_path):
    lib = liberty_read.read(synthetic_lib(tmp_path))
    cell = lib.one("cell", "cnt_sh")
    assert len(cell.find("statetable")) == 1
    z = lib.one("cell", "col_tbuf").one("pin", "Z")
    assert z.attrs["three_state"] == "!OE" and z.attrs["function"] == "A"
    kinds = sorted(t.attrs["timing_type"] for t in z.find("timing"))
    assert kinds == ["combinational", "three_state_disable", "three_state_enable"]


@pytest.mark.parametrize("setups", [(0.08, 0.07), (0.07, 0.08)])
def test_specify_of_cnt_sh(tmp_path, setups):
    """Setup in $setuphold: the greater of D rising's and falling's (0.08 ns
    least, 0.092 with the margin), whichever edge has it."""
    lib = synthetic_lib(tmp_path, setups)
    out = tmp_path / "cnt_sh.v"
    specify.write_model(lib, "cnt_sh", out, REPO / "cells/cnt_sh/cnt_sh.v")
    text = out.read_text()
    for line in ("(posedge CI => (Q : QN)) = (0.170, 0.200);", "(posedge SCK => (Q : D)) = (0.170, 0.200);",
                 "(posedge SCK => (QN : D)) = (0.170, 0.200);", "$width (posedge SCK, 0.138);",
                 "$setuphold (posedge SCK, D, 0.092, -0.017);"):
        assert line in text, line


def test_specify_of_col_tbuf(tmp_path):
    """The enable's path gives 0-1, 1-0, 0-z, z-1, 1-z, z-0: the enable's
    rise and fall where Z leaves z, the disable's rise (0 to z) and fall."""
    lib = synthetic_lib(tmp_path)
    out = tmp_path / "col_tbuf.v"
    specify.write_model(lib, "col_tbuf", out, REPO / "cells/col_tbuf/col_tbuf.v")
    text = out.read_text()
    assert "(A => Z) = (0.080, 0.090);" in text
    assert "(OE => Z) = (0.080, 0.090, 0.100, 0.080, 0.060, 0.090);" in text


def test_specify_setup_without_hold_fails(tmp_path):
    text = synthetic_lib(tmp_path).read_text().replace("timing_type : hold_rising;", "timing_type : recovery_rising;")
    path = tmp_path / "nohold.lib"
    path.write_text(text)
    with pytest.raises(CharError, match="a setup without a hold"):
        specify.write_model(path, "cnt_sh", tmp_path / "x.v", REPO / "cells/cnt_sh/cnt_sh.v")


def test_specify_enable_without_disable_fails(tmp_path):
    text = synthetic_lib(tmp_path).read_text().replace("timing_type : three_state_disable;",
                                                       "timing_type : three_state_enable;")
    path = tmp_path / "nodisable.lib"
    path.write_text(text)
    with pytest.raises(CharError):
        specify.write_model(path, "col_tbuf", tmp_path / "x.v", REPO / "cells/col_tbuf/col_tbuf.v")


BENCH_V = """`timescale 1ns/1ps
module bench;
    reg ci = 0, d = 1, sck = 0, load = 1, loadn = 0;
    wire q, qn;
    cnt_sh dut (.CI(ci), .D(d), .SCK(sck), .LOAD(load), .LOADN(loadn), .Q(q), .QN(qn));
    initial begin
        #5 sck = 1; #5 $display("SHIFT1 %b %b", q, qn);      // takes D = 1
        d = 0; #5 sck = 0; #5 sck = 1; #5 $display("SHIFT0 %b", q);
        sck = 1; #5 load = 0; loadn = 1; #5 sck = 0;          // LOAD falls with SCK high
        #5 ci = 1; #5 $display("COUNT1 %b", q); ci = 0;       // toggles
        #5 ci = 1; #5 $display("COUNT2 %b", q); ci = 0;
        #5 load = 1; loadn = 0;                               // LOAD rises with SCK low
        #5 $display("KEPT %b", q);
        $finish;
    end
endmodule
"""


def test_cnt_sh_model_with_specify_simulates_and_reads(tmp_path):
    """The model with its specify block: Icarus (with specify delays)
    shifts and counts by the protocol, and Yosys reads it (read_verilog,
    which passes over the specify block; with -specify Yosys 0.69 refuses
    $width, in cnt_tspc's model too)."""
    lib = synthetic_lib(tmp_path)
    model = tmp_path / "cnt_sh.v"
    specify.write_model(lib, "cnt_sh", model, REPO / "cells/cnt_sh/cnt_sh.v")
    (tmp_path / "bench.v").write_text(BENCH_V)
    done = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "b.vvp"), str(tmp_path / "bench.v"),
                           str(model)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "b.vvp")], capture_output=True, text=True)
    got = dict(line.split(" ", 1) for line in run.stdout.splitlines() if " " in line)
    assert got["SHIFT1"] == "1 0" and got["SHIFT0"] == "0"
    assert got["COUNT1"] == "1" and got["COUNT2"] == "0" and got["KEPT"] == "0", run.stdout
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_verilog {model}"], capture_output=True, text=True)
    assert yosys.returncode == 0, yosys.stderr + yosys.stdout


# -- datasheet ----------------------------------------------------------------

def test_datasheet_without_the_diagram_fails_naming_it(tmp_path):
    with pytest.raises(CharError, match="none.md: cnt_sh's mode-change timing diagram not found"):
        datasheet.diagram_text(tmp_path / "none.md")


def test_datasheet_with_a_garbled_diagram_fails(tmp_path):
    path = tmp_path / "diagram.md"
    path.write_text("# cnt_sh mode change\n\nno drawing here\n")
    with pytest.raises(CharError, match="not a timing diagram"):
        datasheet.diagram_text(path)


@pytest.mark.parametrize("setups", [(0.08, 0.07), (0.07, 0.08)])
def test_datasheet_shift_row_by_hand(tmp_path, setups):
    """Shift energy per cycle: Q's rise and fall energy from SCK (0.011 and
    0.017 pJ) over 2, plus SCK's fall energy in LOAD&D&Q and LOAD&!D&!Q (the
    synthetic 0.001 pJ each): 15 fJ; count: (0.01 + 0.017) / 2 plus the mean
    of CI's fall 0.009 and 0.0105: 23.25 fJ; setup the greater edge, 92 ps."""
    lib = liberty_read.read(synthetic_lib(tmp_path, setups))
    f = datasheet.shift_row(lib, datasheet.SHIFT_OURS, "synthetic")
    assert f[3] == pytest.approx(23.25) and f[6] == pytest.approx(15.0)
    assert (f[1], f[2], f[4], f[5]) == pytest.approx((170, 200, 170, 200))
    assert (f[7], f[8]) == pytest.approx((92, -17))


def test_datasheet_table_goes_past_its_grid_linearly():
    g = liberty_read.parse('library (x) { t (tpl) { index_1 ("0.1, 0.3"); index_2 ("1.0, 2.0"); '
                           'values ("1.0, 2.0", "3.0, 5.0"); } }').groups[0]
    assert datasheet.table_at(g, 0.2, 1.5) == pytest.approx(2.75)             # inside: bilinear
    assert datasheet.table_at(g, 0.1, 0.5) == pytest.approx(0.5)              # load below the grid
    assert datasheet.table_at(g, 0.4, 2.0) == pytest.approx(6.5)              # slew above it


# -- second simulations and a hand calculation -----------------------------------

def run_case(tmp_path, name, **put):
    deck = (REPO / "tests/cases/char" / name).read_text()
    for key, value in put.items():
        deck = deck.replace(key, str(value))
    (tmp_path / ".spiceinit").write_text(spiceinit(PDK_ROOT))
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return parse_results(done.stdout), done.stdout


def arc_value(lib, cell, pin, related, kind, table, slew=0.06, load=0.005):
    t = [t for t in lib.one("cell", cell).one("pin", pin).find("timing")
         if t.attrs.get("related_pin") == related and t.attrs.get("timing_type") == kind][0].one(table)
    i = liberty_read.numbers(t.attrs["index_1"]).index(slew)
    j = liberty_read.numbers(t.attrs["index_2"]).index(load)
    return liberty_read.table_value(t, i, j)


def test_sck_to_q_delay_against_a_separate_deck(tmp_path):
    """Within 5 % or 2 ps each; the rise and fall differ by about 20 % at tt,
    so a swapped edge fails."""
    r, log = run_case(tmp_path, "sck_to_q_tt.sp", MODELS=MODELS, NETLIST=SH_NETLIST)
    assert all(k in r for k in ("sck_q_rise", "sck_q_fall", "q_end")), log[-2000:]
    assert r["q_end"] < 0.12                       # the second edge took Q back down
    lib = liberty_read.read(TT_LIB)
    for table, name in (("cell_rise", "sck_q_rise"), ("cell_fall", "sck_q_fall")):
        table_ns = arc_value(lib, "cnt_sh", "Q", "SCK", "rising_edge", table)
        assert grid_check.within(table_ns, r[name] * 1e9), (table, table_ns, r[name] * 1e9)
    assert abs(r["sck_q_rise"] - r["sck_q_fall"]) > 0.1 * r["sck_q_rise"]


def test_d_setup_against_a_separate_deck(tmp_path):
    """D rising, both slews 60 ps: with D's 50 % point the Liberty's setup
    before SCK's the bit takes 1; 30 % short of it, it keeps 0."""
    lib = liberty_read.read(TT_LIB)
    t = [t for t in lib.one("cell", "cnt_sh").one("pin", "D").find("timing")
         if t.attrs.get("timing_type") == "setup_rising"][0].one("rise_constraint")
    i = liberty_read.numbers(t.attrs["index_1"]).index(0.06)
    j = liberty_read.numbers(t.attrs["index_2"]).index(0.06)
    setup_ns = liberty_read.table_value(t, i, j)
    assert 0.02 < setup_ns < 0.5
    r, log = run_case(tmp_path, "d_setup_tt.sp", MODELS=MODELS, NETLIST=SH_NETLIST,
                      TAT=f"{setup_ns:.6g}n", TSHORT=f"{0.7 * setup_ns:.6g}n")
    assert "q_at" in r and "q_short" in r, log[-2000:]
    assert r["q_at"] > 0.9 * 1.2, (setup_ns, r)
    assert r["q_short"] < 0.1 * 1.2, (setup_ns, r)


def test_oe_to_z_enable_against_a_separate_deck(tmp_path):
    r, log = run_case(tmp_path, "oe_to_z_tt.sp", MODELS=MODELS, NETLIST=TB_NETLIST)
    assert "oe_z_rise" in r and "oe_z_fall" in r, log[-2000:]
    lib = liberty_read.read(TT_LIB)
    for table, name in (("cell_rise", "oe_z_rise"), ("cell_fall", "oe_z_fall")):
        table_ns = arc_value(lib, "col_tbuf", "Z", "OE", "three_state_enable", table)
        assert grid_check.within(table_ns, r[name] * 1e9), (table, table_ns, r[name] * 1e9)
    assert abs(r["oe_z_rise"] - r["oe_z_fall"]) > 0.1 * r["oe_z_rise"]


def devices_on(netlist, net):
    """The extracted device lines with NET on a drain or source, NET as z and
    each gate tied off (a PMOS's to VDD, an NMOS's to VSS)."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if not w or not w[0].upper().startswith("X") or net not in (w[1], w[3]):
            continue
        w[2] = "VDD" if "pmos" in w[5] else "VSS"
        w[1:4] = ["z" if x == net else x for x in w[1:4]]
        lines.append(" ".join(w))
    return lines


def wire_cap_on(netlist, net):
    return sum(float(w[3]) * 1e15 for w in (l.split() for l in Path(netlist).read_text().splitlines())
               if w and w[0].startswith("Cw") and net in (w[1], w[2]))


def test_z_off_capacitance_by_hand(tmp_path):
    """The output devices' junction and overlap charge over swing (their
    deck alone) plus the extracted wiring on Z, against Z's capacitance in
    the Liberty: within 10 %, each edge."""
    devices = devices_on(TB_NETLIST, "Z")
    assert len(devices) == 2, devices
    r, log = run_case(tmp_path, "z_off_devices_tt.sp", MODELS=MODELS, DEVICES="\n".join(devices))
    assert "q_rise" in r and "q_fall" in r, log[-2000:]
    wire = wire_cap_on(TB_NETLIST, "Z")
    assert 0.2 < wire < 5.0
    pin = liberty_read.read(TT_LIB).one("cell", "col_tbuf").one("pin", "Z")
    for edge, q in (("rise", r["q_rise"]), ("fall", r["q_fall"])):
        hand_ff = abs(q) / 1.2 * 1e15 + wire
        cap_ff = float(pin.attrs[f"{edge}_capacitance"]) * 1e3
        assert abs(cap_ff - hand_ff) <= 0.1 * hand_ff, (edge, cap_ff, hand_ff, wire)


def test_oe_to_z_disable_against_a_separate_deck(tmp_path):
    """three_state_disable, which signoff's arcs check does not simulate:
    the deck's delays (OE's 50 % point to the driving current's 10 % point,
    Z held at vdd/2) and turn-off times (that current's 90 % to 10 %) at OE
    slews 60 and 150 ps, each within 5 % or 2 ps of the table (any load: the
    rows repeat over the loads). cell_rise is 0 to Z (A low, the NMOS
    drives), cell_fall 1 to Z (A high, the PMOS). The two delays differ by
    about 40 ps at both slews, and the two turn-off times by about 26 ps at
    150 ps, so a swapped pair fails; at 60 ps the turn-off times differ by
    only 2 ps, inside the bar."""
    r, log = run_case(tmp_path, "oe_disable_tt.sp", MODELS=MODELS, NETLIST=TB_NETLIST)
    names = [f"{k}_{a}{s}" for k in ("dis", "off", "i_end", "ion") for a in ("lo", "hi") for s in (60, 150)]
    assert all(n in r for n in names), log[-2000:]
    for s in (60, 150):
        # the NMOS sinks Z's current (negative into the source), the PMOS gives it;
        # each is off at the end (under 5 % of its on value, as char/tbuf.py asks)
        assert r[f"ion_lo{s}"] < -50e-6 and r[f"ion_hi{s}"] > 50e-6, r
        for a in ("lo", "hi"):
            assert abs(r[f"i_end_{a}{s}"]) < 0.05 * abs(r[f"ion_{a}{s}"]), (a, s, r)
    lib = liberty_read.read(TT_LIB)
    for s in (60, 150):
        for table, name in (("cell_rise", "dis_lo"), ("cell_fall", "dis_hi"),
                            ("rise_transition", "off_lo"), ("fall_transition", "off_hi")):
            table_ns = arc_value(lib, "col_tbuf", "Z", "OE", "three_state_disable", table, slew=s / 1000)
            deck_ns = r[f"{name}{s}"] * 1e9
            assert grid_check.within(table_ns, deck_ns), (table, s, table_ns, deck_ns)
        assert abs(r[f"dis_lo{s}"] - r[f"dis_hi{s}"]) > 0.2 * r[f"dis_hi{s}"]
    assert abs(r["off_lo150"] - r["off_hi150"]) > 0.2 * r["off_lo150"]


def test_oe_energy_against_a_separate_deck(tmp_path):
    """OE's energy, which signoff's arcs check does not simulate (no input
    sequence it allows shows it), at slew 60 ps, 5 fF on Z, tt: the supply's
    energy over each OE edge less the static current at the window's end
    over the window, and less the load's C V^2 where Z rises. OE's rise is
    in Z's internal_power from OE (rise_power: A high, Z rises; fall_power:
    A low, Z falls), so OE's own rise_power is 0; OE's own fall_power is
    the disable, the mean over A (Z floats; char/ runs it at the least
    load, 0.5 fF; the pin table has no load). Each within 10 % of the deck:
    Z's rise and fall from OE differ by a factor 1.7 and the C V^2 is 7.2 fJ
    beside 4.5 fJ, so a swapped edge or a load's charge left in fails."""
    r, log = run_case(tmp_path, "oe_energy_tt.sp", MODELS=MODELS, NETLIST=TB_NETLIST)
    names = [f"{k}_{e}_{c}" for k in ("q", "i", "z") for e in ("en", "dis") for c in ("up", "down")]
    assert all(n in r for n in names), log[-2000:]
    vdd, window, load = 1.2, 4e-9, 5e-15
    assert r["z_en_up"] > 0.9 * vdd and r["z_en_down"] < 0.1 * vdd, r          # enabled: Z = A
    assert r["z_dis_up"] > 0.5 * vdd and r["z_dis_down"] < 0.5 * vdd, r        # disabled: Z floats there

    def fj(edge, copy):
        return -vdd * (r[f"q_{edge}_{copy}"] - r[f"i_{edge}_{copy}"] * window) * 1e15

    deck = {"rise": fj("en", "up") - load * vdd * vdd * 1e15, "fall": fj("en", "down"),
            "disable": (fj("dis", "up") + fj("dis", "down")) / 2}
    cell = liberty_read.read(TT_LIB).one("cell", "col_tbuf")
    from_oe = [p for p in cell.one("pin", "Z").find("internal_power") if p.attrs.get("related_pin") == "OE"]
    assert len(from_oe) == 1, from_oe
    table = {}
    for edge in ("rise", "fall"):
        t = from_oe[0].one(f"{edge}_power")
        i = liberty_read.numbers(t.attrs["index_1"]).index(0.06)
        j = liberty_read.numbers(t.attrs["index_2"]).index(0.005)
        table[edge] = liberty_read.table_value(t, i, j) * 1e3
    own = cell.one("pin", "OE").find("internal_power")
    assert len(own) == 1 and "when" not in own[0].attrs, own
    i = liberty_read.numbers(own[0].one("fall_power").attrs["index_1"]).index(0.06)
    table["disable"] = liberty_read.table_value(own[0].one("fall_power"), i) * 1e3
    assert liberty_read.table_value(own[0].one("rise_power"), i) == 0.0     # in Z's rise and fall
    for key in ("rise", "fall", "disable"):
        assert abs(table[key] - deck[key]) <= 0.1 * deck[key], (key, table, deck)
