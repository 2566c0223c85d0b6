"""Bad slice templates, each refused naming the file and the key."""

import re
from pathlib import Path

import pytest

from layout import template
from layout.errors import LayoutError
from layout.frame import Frame
from layout.kit import Kit
from layout.lef import write_lef

REPO = Path(__file__).resolve().parents[1]
TEXT = template.TEMPLATE.read_text()


@pytest.fixture(scope="module")
def kit():
    return Kit()


def variant(tmp_path, old, new, count=1):
    """The committed template with OLD replaced by NEW, as a file."""
    assert old in TEXT, old
    path = tmp_path / "slice_template.toml"
    path.write_text(TEXT.replace(old, new, count))
    return path


# The committed template's own [[widen]] rows; a row a test adds comes after them.
ROWS = len(template.parse(template.TEMPLATE)["widen"])
PITCH = template.pitch_sites(template.parse(template.TEMPLATE))


def with_widen(tmp_path, row):
    """The committed template with one more [[widen]] row (TOML body ROW),
    widen[ROWS]."""
    text = TEXT + f"\n[[widen]]\n{row}\n"
    path = tmp_path / "slice_template.toml"
    path.write_text(text)
    return path


def refused(path, kit, *words):
    """load() raises naming PATH and each of WORDS; returns the message."""
    with pytest.raises(LayoutError) as err:
        template.load(path, kit)
    message = str(err.value)
    assert str(path) in message, message
    for word in words:
        assert word in message, message
    return message


def test_committed_template_loads(kit):
    assert template.load(template.TEMPLATE, kit)["size"]["height"] == 3.78


def test_height_400_with_its_rail_is_refused_by_the_kit_site(tmp_path, kit):
    """The first review's case: height and VDD rail both 4.00 um."""
    path = variant(tmp_path, "height = 3.78", "height = 4.00")
    path.write_text(path.read_text().replace("vdd_y = 3.78", "vdd_y = 4.00"))
    refused(path, kit, "size.height", "CoreSite height 3.78")


@pytest.mark.parametrize("height,fails", [(3.785, True), (3.78, False)])
def test_height_just_past_the_site(tmp_path, kit, height, fails):
    path = variant(tmp_path, "height = 3.78", f"height = {height}")
    path.write_text(path.read_text().replace("vdd_y = 3.78", f"vdd_y = {height}"))
    if fails:
        refused(path, kit, "size.height")
    else:
        template.load(path, kit)


def test_height_off_the_vdd_rail(tmp_path, kit):
    path = variant(tmp_path, "height = 3.78", "height = 4.00")
    refused(path, kit, "size.height", "rails.vdd_y")


def test_site_width_off_the_kit_site(tmp_path, kit):
    path = variant(tmp_path, "site_width = 0.48", "site_width = 0.485")
    refused(path, kit, "size.site_width", "CoreSite width 0.48")


def with_line(tmp_path, header, line):
    """The committed template with LINE added under the table header HEADER
    ("[taps]"), or a new table when HEADER is not in it."""
    lines = TEXT.splitlines()
    heads = [i for i, text in enumerate(lines) if text.split("#")[0].strip() == header]
    assert len(heads) <= 1, header
    if heads:
        lines.insert(heads[0] + 1, line)
    else:
        lines += ["", header, line]
    path = tmp_path / "slice_template.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("header,line,key", [
    ("[taps]", "active_inset = 0.0", "taps.active_inset"),
    ("[size]", "sitse = 20", "size.sitse"),
    ("[rails]", "layers = \"Metal1\"", "rails.layers"),
    ("[wells]", "nwell_past_sides = 0.24", "wells.nwell_past_sides"),
    ("[bands]", "pmos_actv_y = [2.06, 3.30]", "bands.pmos_actv_y"),
    ("[core]", "gate_pitches = 0.96", "core.gate_pitches"),
    ("[setback]", "Metal4 = 0.14", "setback.Metal4"),
    ("[grid.Metal2]", "offest = 0.24", "grid.Metal2.offest"),
    ("[grid.Metal4]", "pitch = 0.48", "grid.Metal4"),
    ("[tracks.Metal4]", "D_IN = 0.24", "tracks.Metal4"),
    ("[band]", "nmos_activ_y = [0.48, 1.44]", "band"),
])
def test_unknown_key_is_named(tmp_path, kit, header, line, key):
    message = refused(with_line(tmp_path, header, line), kit, f"{key}: unknown key")
    assert message.count("unknown key") == 1, message


def test_track_names_are_free(tmp_path, kit):
    """A key of [tracks.Metal2] is a track of that name, not an unknown key."""
    path = with_line(tmp_path, "[tracks.Metal2]", "SPARE = 8.40")
    assert template.load(path, kit)["tracks"]["Metal2"]["SPARE"] == 8.40


def test_widen_row_with_site_for_sites(tmp_path, kit):
    """A row with `site =` for `sites =`: refused, not a KeyError in a generator."""
    path = with_widen(tmp_path, 'cell = "cnt_tspc"\nsite = 22\nreason = "wider core"')
    refused(path, kit, f"widen[{ROWS}].site: unknown key", f"widen[{ROWS}].sites: missing")
    tpl = template.parse(path)
    with pytest.raises(LayoutError, match=rf"widen\[{ROWS}\]\.sites: missing"):
        Frame("cnt_tspc", kit, tpl)


@pytest.mark.parametrize("row,key", [
    ('sites = 22\nreason = "wider core"', "].cell: missing"),
    ('cell = "cnt_tspc"\nsites = 22', "].reason: missing"),
    ('cell = "cnt_tspc"\nsites = "22"\nreason = "wider core"', "].sites: '22' is not a whole number"),
    ('cell = "cnt_tspc"\nsites = 20\nreason = "wider core"', "].sites: 20 is not more than size.sites 20"),
])
def test_widen_row_keys(tmp_path, kit, row, key):
    refused(with_widen(tmp_path, row), kit, f"widen[{ROWS}" + key)


def test_widen_row_one_site_wider_passes(tmp_path, kit):
    """A row one site past the pitch widens every slice, not only its cell
    (one pitch for the column)."""
    row = f'cell = "cnt_tspc"\nsites = {PITCH + 1}\nreason = "wider core"'
    tpl = template.load(with_widen(tmp_path, row), kit)
    width = round((PITCH + 1) * 0.48, 6)
    assert template.width(tpl, "cnt_tspc") == pytest.approx(width)
    assert template.width(tpl, "fill_slice") == pytest.approx(width)


def test_narrower_widen_row_keeps_the_pitch(tmp_path, kit):
    """A second row narrower than the pitch does not narrow it: the widest decides."""
    row = f'cell = "col_tbuf"\nsites = 21\nreason = "test"'
    tpl = template.load(with_widen(tmp_path, row), kit)
    assert template.pitch_sites(tpl) == PITCH


def test_lef_writer_refuses_sites_as_a_string(tmp_path, kit):
    path = variant(tmp_path, "sites = 20 ", 'sites = "20" ')
    gds = REPO / "build" / "gds" / "fill_slice.gds"
    with pytest.raises(LayoutError) as err:
        write_lef("fill_slice", gds, tmp_path / "fill_slice.lef", path)
    assert str(path) in str(err.value) and "size.sites: '20' is not a whole number" in str(err.value)
    assert not (tmp_path / "fill_slice.lef").exists()


def test_missing_template(tmp_path, kit):
    gone = tmp_path / "none.toml"
    with pytest.raises(LayoutError, match=re.escape(f"slice template {gone} is missing")):
        template.load(gone, kit)


def test_garbled_template(tmp_path, kit):
    path = variant(tmp_path, "\n[size]\n", "\n[size\n")
    with pytest.raises(LayoutError, match=re.escape(f"slice template {path} is garbled")):
        template.load(path, kit)


def test_missing_key_is_named(tmp_path, kit):
    path = variant(tmp_path, "gate_pitch = 0.96", "")
    refused(path, kit, "core.gate_pitch: missing")
