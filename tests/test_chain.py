"""The ripple-chain rate bench and its datasheet table."""

import importlib.util
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from char import datasheet
from char.corners import read_corners
from char.errors import CharError

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODEL_CARDS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"

_spec = importlib.util.spec_from_file_location("chain", REPO / "benches/chain.py")
chain = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(chain)

TT = read_corners(REPO / "signoff/slices.limits.toml")["tt"]


@pytest.fixture(autouse=True)
def at_repo(monkeypatch):
    monkeypatch.chdir(REPO)


# -- judging the word -----------------------------------------------------

@pytest.mark.parametrize("preset", chain.PRESETS)
def test_word_one_off_is_wrong(preset):
    right = (preset + chain.HITS) % (1 << chain.BITS)
    assert chain.counted_right(right, preset)
    assert not chain.counted_right(right + 1, preset)
    assert not chain.counted_right(right - 1, preset)
    for bit in range(chain.BITS):
        assert not chain.counted_right(right ^ 1 << bit, preset)


def test_wrap_past_ffff_is_right():
    assert chain.counted_right(0x000F, 0xFFFF)
    assert chain.counted_right(0x0005, 0xFFF5)
    assert not chain.counted_right(0x1000F, 0xFFFF)


def test_word_from_volts():
    vdd = 1.2
    assert chain.word_of([1.2, 0.0, 1.19, 0.01], vdd) == 0b0101
    # a bit between the levels is no word
    assert chain.word_of([1.2, 0.6, 0.0, 0.0], vdd) is None
    assert not chain.counted_right(None, 0)


# -- the search -----------------------------------------------------------

def fake(limit, seen):
    def reads_right(rate):
        seen.append(rate)
        return rate <= limit
    return reads_right


def test_both_ends_right_fails():
    with pytest.raises(CharError, match="high end 8000 MHz read right"):
        chain.search(fake(9000, []))


def test_low_end_wrong_fails():
    with pytest.raises(CharError, match="low end 200 MHz read wrong"):
        chain.search(fake(100, []))


def test_ends_run_first_then_a_fixed_count():
    seen = []
    chain.search(fake(3000, seen))
    assert seen[:2] == [chain.LOW_MHZ, chain.HIGH_MHZ]
    assert len(seen) == 2 + chain.STEPS


@pytest.mark.parametrize("limit", [200, 201, 2999, 3000, 3001, 7999])
def test_bisection_reports_a_rate_that_read_right(limit):
    seen = []
    rate = chain.search(fake(limit, seen))
    assert rate <= limit and rate in seen
    # within one step of the limit: no right rate beyond it was passed over
    assert limit - rate <= (chain.HIGH_MHZ - chain.LOW_MHZ) / 2 ** chain.STEPS + 1


def test_bisection_not_monotonic_still_reports_a_right_run():
    right = {200, 4100}
    seen = []
    rate = chain.search(lambda r: seen.append(r) or r in right)
    assert rate in right and rate in seen


def test_lower_of_two_presets_both_orders():
    assert chain.lower_of({0x0000: 2000, 0x7FFF: 1900}) == 1900
    assert chain.lower_of({0x0000: 1900, 0x7FFF: 2000}) == 1900
    with pytest.raises(CharError):
        chain.lower_of({})


# -- the deck and its output ----------------------------------------------

def test_polarity_of_the_state_node():
    # cnt_tspc's z holds Q (Q comes through QN), cnt_sh's holds !Q
    assert chain.CHAINS["cnt_tspc"].state_polarity() == {"z": True}
    assert chain.CHAINS["cnt_sh"].state_polarity() == {"z": False}


def test_polarity_not_traced_fails():
    one = chain.CHAINS["cnt_tspc"]
    with pytest.raises(CharError, match="Q does not lead back to a1"):
        chain.trace_polarity(one.netlist, one.name, "Q", "a1")


def test_deck_wiring():
    text = chain.Run(chain.CHAINS["cnt_sh"], TT, 0x7FFF, 2000).deck(PDK_ROOT)
    assert "xb0 hit 0 0 0 vdd q_0 qn_0 vdd 0 cnt_sh" in text
    assert "xb1 qn_0 q_0 0 0 vdd q_1 qn_1 vdd 0 cnt_sh" in text
    assert "v(xb0.z)=0" in text and "v(xb15.z)=1.2" in text
    kit = chain.Run(chain.CHAINS["sg13g2_dfrbp_1"], TT, 0, 2000).deck(PDK_ROOT)
    assert ".ic" not in kit and "vreset reset_b 0 pwl(" in kit
    assert "xb1 q_1 q_n_1 q_n_0 q_n_1 reset_b vdd 0 sg13g2_dfrbp_1" in kit
    kit = chain.Run(chain.CHAINS["sg13g2_dfrbp_1"], TT, 0x7FFF, 2000).deck(PDK_ROOT)
    assert "v(xb3.net5)=1.2" in kit and "v(xb3.net2)=0" in kit and "vreset reset_b 0 1.2" in kit


def test_hit_source_has_sixteen_rising_edges():
    run = chain.Run(chain.CHAINS["cnt_tspc"], TT, 0, 1000)
    values = [float(v) for v in re.findall(r"\S+", run.hit_source(1.2).split("(")[1].rstrip(")"))][1::2]
    rises = sum(1 for a, b in zip(values, values[1:]) if a == 0 and b == 1.2)
    assert rises == chain.HITS


def test_missing_netlist_fails(tmp_path):
    lost = replace(chain.CHAINS["cnt_tspc"], netlist=str(tmp_path / "nothing.spice"))
    with pytest.raises(CharError, match="nothing.spice"):
        chain.Run(lost, TT, 0, 1000).deck(PDK_ROOT)


def test_port_without_a_place_fails(tmp_path):
    text = (REPO / "build/extracted/cnt_tspc.spice").read_text()
    extra = tmp_path / "cnt_tspc.spice"
    extra.write_text(text.replace(".subckt cnt_tspc CI Q QN VDD VSS", ".subckt cnt_tspc CI EN Q QN VDD VSS"))
    with pytest.raises(CharError, match="port EN has no place"):
        replace(chain.CHAINS["cnt_tspc"], netlist=str(extra)).ports()


def fake_log(run, change=None):
    """What ngspice prints for RUN counting right, with CHANGE(lines)."""
    vdd, right = run.corner.vdd, (run.preset + run.hits) % (1 << run.bits)
    lines = [f"first{b} = {vdd if run.preset >> b & 1 else 0:g}" for b in range(run.bits)]
    lines += [f"last{b} = {vdd if right >> b & 1 else 0:g}" for b in range(run.bits)]
    lines += ["qvdd = -1.2e-12", "qhit = -3e-15"]
    return "\n".join(change(lines) if change else lines) + "\n"


def with_fake_ngspice(monkeypatch, log):
    def fake_run(args, cwd, **kw):
        return subprocess.CompletedProcess(args, 0, log, "")
    monkeypatch.setattr(chain.run_deck.__globals__["subprocess"], "run", fake_run)


def test_fake_output_that_counts_right(tmp_path, monkeypatch):
    run = chain.Run(chain.CHAINS["cnt_tspc"], TT, 0x7FFF, 1000)
    with_fake_ngspice(monkeypatch, fake_log(run))
    result = chain.simulate(run, tmp_path, PDK_ROOT)
    assert result.right and result.word == 0x800F
    assert result.supply_fc == pytest.approx(1200) and result.hit_fc == pytest.approx(3)


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines[:20] + ["last4 = 1.2e-"] + lines[21:], "not a whole number"),
    (lambda lines: [("last4 = nan" if l.startswith("last4 ") else l) for l in lines], "printed nan"),
    (lambda lines: [l for l in lines if not l.startswith("last4 ")], "no output"),
    (lambda lines: [l for l in lines if not l.startswith("qvdd")], "no output"),
    (lambda lines: [], "no output"),
])
def test_bad_output_fails_naming_the_deck(tmp_path, monkeypatch, change, says):
    run = chain.Run(chain.CHAINS["cnt_tspc"], TT, 0x7FFF, 1000)
    with_fake_ngspice(monkeypatch, fake_log(run, change))
    with pytest.raises(CharError, match=says) as err:
        chain.simulate(run, tmp_path, PDK_ROOT)
    assert str(run.folder(tmp_path) / "deck.sp") in str(err.value)


def test_preset_not_taken_fails(tmp_path, monkeypatch):
    run = chain.Run(chain.CHAINS["cnt_tspc"], TT, 0x7FFF, 1000)
    flipped = lambda lines: [("first15 = 1.2" if l.startswith("first15 ") else l) for l in lines]
    with_fake_ngspice(monkeypatch, fake_log(run, flipped))
    with pytest.raises(CharError, match=r"deck.sp: preset 0x7fff not taken, read 0xffff"):
        chain.simulate(run, tmp_path, PDK_ROOT)


def test_lef_area_of_the_kit_cell():
    path = chain.CHAINS["sg13g2_dfrbp_1"].lef_path(PDK_ROOT)
    assert chain.lef_area(path, "sg13g2_dfrbp_1") == pytest.approx(13.92 * 3.78)
    with pytest.raises(CharError, match="no MACRO nokit_dfrbp_1"):
        chain.lef_area(path, "nokit_dfrbp_1")


# -- energy against a hand calculation ------------------------------------

EPS0 = 8.854e-12             # F/m


def card(name, kind):
    """A parameter of the kit's lv MOS model card (its value at the typical corner)."""
    m = re.search(rf"{name}\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{kind}mos_{name}'", MODEL_CARDS.read_text())
    assert m, f"{MODEL_CARDS}: no {name} of the {kind}mos"
    return float(m.group(1))


def net_capacitance(one):
    """fF on every net of the cell: the extracted capacitors (each on both
    of its nets), Cox W L on a gate and the zero-bias bottom junction
    (cjorbot) of a drain or source."""
    caps = {}
    for line in chain.subckt_lines(one.netlist, one.name)[1]:
        words = line.split()
        if words[0][0] in "cC":
            for net in words[1:3]:
                caps[net] = caps.get(net, 0) + chain.spice_number(words[3]) * 1e15
    for kind, drain, gate, source, w, l, ad, as_ in chain.mos_devices(one.netlist, one.name):
        cox = 3.9 * EPS0 / card("toxo", kind) * 1e3          # fF/um2
        junction = card("cjorbot", kind) * 1e3                # fF/um2
        caps[gate] = caps.get(gate, 0) + cox * w * l
        caps[drain] = caps.get(drain, 0) + junction * ad
        caps[source] = caps.get(source, 0) + junction * as_
    return caps


def hand_energy(one, preset, hits, bits, vdd):
    """fJ a hit: every net of a bit but its clock toggles once a clock cycle
    of that bit (half C V^2), and a bit's clock net is charged once (C V^2),
    except bit 0's, which the hit source charges."""
    caps = net_capacitance(one)
    fixed = {*one.supplies, *one.tied, one.clock}
    inner = sum(c for net, c in caps.items() if net not in fixed)
    total = 0.0
    for bit in range(bits):
        cycles = sum((count ^ count + 1) >> bit & 1 for count in range(preset, preset + hits))
        total += cycles * (inner / 2 + (caps[one.clock] if bit else 0.0))
    return total * vdd ** 2 / hits


def test_energy_against_hand_calculation(tmp_path):
    """One short run (4 bits, 4 hits at 1 GHz) within 0.7 to 1.4 times the hand figure."""
    one = chain.CHAINS["cnt_tspc"]
    fj, hit_fc = chain.energy(one, TT, tmp_path, PDK_ROOT, rate=1000, bits=4, hits=4)
    hand = hand_energy(one, 0, 4, 4, TT.vdd)
    assert 0.7 < fj / hand < 1.4, f"simulated {fj:.1f} fJ a hit, by hand {hand:.1f} fJ"
    assert 0 < hit_fc < 20


def test_recorded_energy_against_hand_calculation():
    record = chain.read_record(REPO / chain.RECORD)
    for name, run in record.items():
        for row in run["chain"]:
            hand = hand_energy(chain.CHAINS[row["cell"]], 0, chain.HITS, chain.BITS, TT.vdd)
            assert 0.7 < row["fj_per_hit"] / hand < 1.4, f"{name} {row['cell']}: {row['fj_per_hit']} fJ, hand {hand:.1f}"


# -- the record and the datasheet table -----------------------------------

ROW = {"area_um2": 52.6176, "fj_per_hit": 70.0, "hit_fc_per_hit": 0.3, "tt_mhz": 3500, "ss_mhz": 2200,
       "tt_mhz_0x0000": 3500, "tt_mhz_0x7fff": 3600, "ss_mhz_0x0000": 2200, "ss_mhz_0x7fff": 2300}


def a_run(commit, rate=3500):
    rows = [{"cell": cell, **ROW, "tt_mhz": rate} for cell, _ in datasheet.CHAIN_ROWS]
    return chain.run_table(rows, commit, False, "2026-12-20")


def test_record_round_trip_and_missing_after(tmp_path):
    record = tmp_path / "chain_rates.toml"
    chain.write_record(record, {"before": a_run("abc1234")})
    assert record.read_text().startswith("# Written by `make rate`")
    text = "\n".join(datasheet.chain_section(record))
    assert "not run yet" in text and "The after run has not been made yet." in text
    assert "| cnt_tspc | tt | 5000 | 3500 | not run yet | 70.0 | not run yet | 52.62 | not run yet |" in text
    assert "| cnt_sh | ss | 2440 | 2200 | not run yet |" in text
    assert "| sg13g2_dfrbp_1 | tt | none | 3500 |" in text
    assert "In the before run, cnt_tspc counts up to 3500 MHz at tt, short of the 5000 MHz of count_tspc16_tt." in text
    assert "| 0 |" not in text and "|  |" not in text


def test_datasheet_states_no_miss_when_met(tmp_path):
    record = tmp_path / "chain_rates.toml"
    run = a_run("abc1234", rate=6000)
    for row in run["chain"]:
        row["ss_mhz"] = 4000
    chain.write_record(record, {"before": run, "after": run})
    text = "\n".join(datasheet.chain_section(record))
    assert "short of" not in text and "Every chain meets its target" in text


def test_datasheet_fails_on_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(CharError, match="not found"):
        datasheet.chain_section(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[before\n")
    with pytest.raises(CharError, match="garbled"):
        datasheet.chain_section(garbled)
    short = tmp_path / "short.toml"
    run = a_run("abc1234")
    del run["chain"][0]["fj_per_hit"]
    chain.write_record(short, {"before": run})
    with pytest.raises(CharError, match="fj_per_hit missing"):
        datasheet.chain_section(short)


def test_targets_come_from_the_limits_file():
    targets = datasheet.count_targets(REPO / "signoff/slices.limits.toml")
    assert targets[("col16", "tt")] == ("count_col16_tt", 3950)
    assert targets[("tspc16", "ss")] == ("count_tspc16_ss", 3100)


def test_a_failed_run_stops_make_rate(tmp_path, monkeypatch):
    """A run whose output is garbled ends the whole measurement with its error."""
    def broken(run, root, pdk_root):
        raise CharError(f"{run.folder(root)}/deck.sp: measurement last3 did not come out: no output")
    monkeypatch.setattr(chain, "simulate", broken)
    with pytest.raises(CharError, match="deck.sp: measurement last3"):
        chain.measure(["cnt_tspc"], ["tt"], 2, tmp_path, PDK_ROOT)


def built_run(tmp_path, commit, cells, rate):
    rows = [{"cell": cell, **ROW, "tt_mhz": rate} for cell in cells]
    path = tmp_path / f"{commit}.toml"
    path.write_text("\n".join(chain.toml_run("run", chain.run_table(rows, commit, False, "2026-12-21"))) + "\n")
    return path


def test_record_of_some_chains_keeps_the_others_and_names_both_runs(tmp_path):
    record = tmp_path / "chain_rates.toml"
    chain.write_record(record, {"before": a_run("abc1234")})
    chain.record("after", built_run(tmp_path, "def5678", ["cnt_tspc", "sg13g2_dfrbp_1", "cnt_sh"], 4000), record)
    chain.record("after", built_run(tmp_path, "0a1b2c3", ["cnt_sh"], 4100), record, cells=["cnt_sh"])
    runs = chain.read_record(record)
    after = {row["cell"]: row for row in runs["after"]["chain"]}
    assert after["cnt_sh"]["tt_mhz"] == 4100 and after["cnt_sh"]["commit"] == "0a1b2c3"
    assert after["cnt_tspc"]["tt_mhz"] == 4000 and after["cnt_tspc"]["commit"] == "def5678"
    assert [row["cell"] for row in runs["after"]["chain"]] == list(chain.CHAINS)
    text = "\n".join(datasheet.chain_section(record))
    assert ("The after run was made cnt_tspc and sg13g2_dfrbp_1 at def5678 on 2026-12-21, "
            "cnt_sh at 0a1b2c3 on 2026-12-21.") in text
    assert "The before run was made at abc1234 on 2026-12-20." in text


@pytest.mark.parametrize("cells, words", [(["cnt_tspc"], "no chain of cnt_tspc"), (["cnt_sh"], "no after run")])
def test_record_of_some_chains_refuses_a_missing_chain_or_run(tmp_path, cells, words):
    record = tmp_path / "chain_rates.toml"
    chain.write_record(record, {"before": a_run("abc1234")})
    built = built_run(tmp_path, "0a1b2c3", ["cnt_sh"], 4100)
    with pytest.raises(CharError, match=words):
        chain.record("after", built, record, cells=cells)
