"""layout/picture.py: a PNG of the cell's shape, and a missing input refused."""

import struct
from pathlib import Path

import pytest

from layout import picture
from layout.errors import LayoutError

REPO = Path(__file__).resolve().parents[1]
GDS = REPO / "build" / "gds" / "cnt_tspc.gds"


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_png_has_the_cell_aspect(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(GDS))
    box = layout.top_cell().dbbox()
    out = tmp_path / "cell.png"
    picture.draw(GDS, out, "/opt/pdk", width=600)
    width, height = png_size(out)
    # the shapes (NWell reaches past the boundary) and 0.2 um around them
    assert width == 600 and height == round(600 * (box.height() + 0.4) / (box.width() + 0.4))
    assert 2 < width / height < 4


@pytest.mark.parametrize("missing", ["gds", "kit"])
def test_missing_input_fails(tmp_path, missing):
    gds = tmp_path / "none.gds" if missing == "gds" else GDS
    root = tmp_path if missing == "kit" else "/opt/pdk"
    with pytest.raises(LayoutError) as err:
        picture.draw(gds, tmp_path / "out.png", root)
    assert "not found" in str(err.value)
    assert not (tmp_path / "out.png").exists()
