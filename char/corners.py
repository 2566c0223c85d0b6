"""The corners of the specification (signoff/slices.limits.toml, locked) and
the ngspice model lines of each, as signoff's own decks write them."""

from dataclasses import dataclass
from pathlib import Path

from char.errors import CharError, read_toml

LIMITS = Path("signoff/slices.limits.toml")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str       # tt, ss, ff
    vdd: float         # V
    temp: float        # C
    res: str           # typ, bcs, wcs
    cap: str

    @property
    def lib_name(self):
        """slices_tt_1p20V_25C: the Liberty file's and library's name."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"slices_{self.process}_{volts}V_{temp}C"

    def model_lines(self, pdk_root, lv_mos_only=False):
        """The .lib lines of this corner: lv and hv MOS at the process corner,
        resistors and capacitors at res and cap, typical HBT; LV_MOS_ONLY,
        the lv MOS line alone (for a netlist of sg13_lv_nmos and
        sg13_lv_pmos only: the other five take a third of a short run's CPU
        to read and model nothing there)."""
        models = Path(pdk_root) / MODELS
        for name in ("cornerMOSlv.lib", "cornerRES.lib"):
            if not (models / name).is_file():
                raise CharError(f"{models / name}: kit model file not found (PDK_ROOT={pdk_root})")
        lines = [f".lib {models}/cornerMOSlv.lib mos_{self.process}"]
        if lv_mos_only:
            return lines
        return lines + [f".lib {models}/cornerMOShv.lib mos_{self.process}",
                        f".lib {models}/cornerRES.lib res_{self.res}",
                        f".lib {models}/cornerCAP.lib cap_{self.cap}",
                        f".lib {models}/cornerHBT.lib hbt_typ",
                        f".lib {models}/cornerDIO.lib dio_{self.process}"]


def read_corners(path=LIMITS):
    """Every [[corner]] of PATH, by name; CharError for a missing file or key."""
    data = read_toml(path, "limits file")
    corners = {}
    for row in data.get("corner", []):
        try:
            corner = Corner(name=row["name"], process=row["process"], vdd=float(row["vdd"]),
                            temp=float(row["temp"]), res=row.get("res", "typ"),
                            cap=row.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as err:
            raise CharError(f"{path}: corner {row.get('name', '?')}: bad or missing key {err}") from None
        corners[corner.name] = corner
    if not corners:
        raise CharError(f"{path}: no [[corner]] rows")
    return corners
