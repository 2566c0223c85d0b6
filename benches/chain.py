"""16-bit ripple chains of one counter cell: highest count rate and energy per hit."""

import argparse
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from char.corners import read_corners                   # noqa: E402
from char.deck import lv_mos_only                       # noqa: E402
from char.errors import CharError, exit_on_error        # noqa: E402
from char.spice import OPTIONS, run_deck, subckt_ports  # noqa: E402

BITS = 16
HITS = 16
PRESETS = (0x0000, 0x7FFF)
LOW_MHZ, HIGH_MHZ, STEPS = 200, 8000, 8
ENERGY_MHZ = 100
ENERGY_CORNER = "tt"

# hit source and times (s)
EDGE = 20e-12
RESET_END = 0.5e-9
FIRST = 1.5e-9
SETTLE = 3e-9
# Time step cap: a 200th of the hit period, held between 1 ps and 10 ps, so
# that the slow runs are not stepped as finely as the fast ones.
TMAX_PART = 200
TMAX_FLOOR, TMAX_CEILING = 1e-12, 10e-12

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
OUT = Path("build/rate")
RECORD = Path("doc/chain_rates.toml")


# -- the cells ------------------------------------------------------------

@dataclass(frozen=True)
class RippleChain:
    """Instances of a one-bit counter cell, each clocked by the carry of the
    bit before. Every port of the cell's .subckt line must have a role here,
    so that a port added to the cell stops the bench rather than floating.
    Run needs only name, netlist, has_reset, instances, read_nets and
    preset_lines, so an array cell can stand in with a class of its own."""

    name: str
    netlist: str
    lef: str                    # relative to PDK_ROOT when kit is set
    clock: str                  # bit 0 takes the hits, the others the carry
    carry: str
    read: str
    outputs: tuple
    chained: dict = field(default_factory=dict)   # input: port of the bit before (bit 0: low)
    looped: dict = field(default_factory=dict)    # input: own port
    tied: dict = field(default_factory=dict)      # input: vdd, vss or reset (pulsed low for 0x0000)
    state: dict = field(default_factory=dict)     # net: True (holds Q), False (holds !Q), None (traced)
    kit: bool = False
    supplies: tuple = ("VDD", "VSS")

    def ports(self):
        ports = subckt_ports(self.netlist, self.name)
        known = {self.clock, *self.outputs, *self.chained, *self.looped, *self.tied, *self.supplies}
        for port in known - set(ports):
            raise CharError(f"{self.netlist}: {self.name} has no port {port}")
        for port in ports:
            if port not in known:
                raise CharError(f"{self.netlist}: {self.name} port {port} has no place in the chain bench")
        return ports

    def net(self, port, bit):
        if port == self.supplies[0] or self.tied.get(port) == "vdd":
            return "vdd"
        if port == self.supplies[1] or self.tied.get(port) == "vss":
            return "0"
        if self.tied.get(port) == "reset":
            return "reset_b"
        if port == self.clock:
            return "hit" if bit == 0 else self.net(self.carry, bit - 1)
        if port in self.chained:
            return "0" if bit == 0 else self.net(self.chained[port], bit - 1)
        if port in self.looped:
            return self.net(self.looped[port], bit)
        return f"{port.lower()}_{bit}"

    @property
    def has_reset(self):
        return "reset" in self.tied.values()

    def instances(self, bits):
        ports = self.ports()
        return [f"xb{bit} {' '.join(self.net(p, bit) for p in ports)} {self.name}" for bit in range(bits)]

    def read_nets(self, bits):
        return [self.net(self.read, bit) for bit in range(bits)]

    def state_polarity(self):
        """Net: whether it holds the read port's level. An untraced net is
        followed back through the cell's static inverters from the read port."""
        polarity = {}
        for net, same in self.state.items():
            if same is None:
                same = trace_polarity(self.netlist, self.name, self.read, net, self.supplies)
            polarity[net] = same
        return polarity

    def preset_lines(self, word, bits, vdd):
        """.ic lines (and whether the reset pulse is used) that start the chain at WORD."""
        if self.has_reset and word == 0:
            return [], True
        levels = []
        for net, same in self.state_polarity().items():
            for bit in range(bits):
                one = bool(word >> bit & 1) == same
                levels.append(f"v(xb{bit}.{net.lower()})={vdd if one else 0:g}")
        return [".ic " + " ".join(levels[i:i + 8]) for i in range(0, len(levels), 8)], False

    def lef_path(self, pdk_root):
        return Path(pdk_root) / self.lef if self.kit else Path(self.lef)


CHAINS = {
    "cnt_tspc": RippleChain(
        name="cnt_tspc", netlist="build/extracted/cnt_tspc.spice", lef="build/lef/cnt_tspc.lef",
        clock="CI", carry="QN", read="Q", outputs=("Q", "QN"), state={"z": None}),
    # count mode, wired as in a column
    "cnt_sh": RippleChain(
        name="cnt_sh", netlist="build/extracted/cnt_sh.spice", lef="build/lef/cnt_sh.lef",
        clock="CI", carry="QN", read="Q", outputs=("Q", "QN"), chained={"D": "Q"},
        tied={"SCK": "vss", "LOAD": "vss", "LOADN": "vdd"}, state={"z": None}),
    # The kit's flip-flop is preset to 0x7FFF on its slave latch (net5
    # holds Q, net2 !Q), which is closed while CLK is low, as it is on every
    # bit of that word. Its master is transparent then and follows D.
    "sg13g2_dfrbp_1": RippleChain(
        name="sg13g2_dfrbp_1", netlist="build/extracted/sg13g2_dfrbp_1.spice", lef=KIT_LEF, kit=True,
        clock="CLK", carry="Q_N", read="Q", outputs=("Q", "Q_N"), looped={"D": "Q_N"},
        tied={"RESET_B": "reset"}, state={"net5": True, "net2": False}),
}


def subckt_lines(netlist, cell):
    """The device lines of .subckt CELL, continuations joined."""
    ports = subckt_ports(netlist, cell)
    lines, inside = [], False
    for line in Path(netlist).read_text(encoding="utf-8", errors="replace").splitlines():
        words = line.split()
        if not inside:
            inside = len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell
            continue
        if words and words[0].lower().startswith(".ends"):
            break
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif words and not words[0].startswith("*"):
            lines.append(line)
    return ports, lines


def mos_devices(netlist, cell):
    """(kind, drain, gate, source, w um, l um, ad um2, as um2) of every MOS of CELL."""
    devices = []
    for line in subckt_lines(netlist, cell)[1]:
        words = line.split()
        if words[0][0] not in "xXmM" or len(words) < 6:
            continue
        model = words[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise CharError(f"{netlist}: {cell}: device {words[0]} of model {words[5]} is not an lv MOS")
        values = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        try:
            sizes = [spice_number(values[k]) * scale for k, scale in
                     (("w", 1e6), ("l", 1e6), ("ad", 1e12), ("as", 1e12))]
        except KeyError as err:
            raise CharError(f"{netlist}: {cell}: device {words[0]} has no {err}") from None
        devices.append((model[-4], words[1], words[2], words[3], *sizes))
    return devices


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def spice_number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise CharError(f"'{text}' is not a SPICE number")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def trace_polarity(netlist, cell, read, net, supplies=("VDD", "VSS")):
    """Whether NET holds READ's level: the number of static CMOS inverters
    from NET to READ, even or odd. CharError when READ does not lead back
    to NET through inverters alone."""
    vdd, vss = supplies
    pulls = {}
    for kind, drain, gate, source, *_ in mos_devices(netlist, cell):
        rail = vss if kind == "n" else vdd
        for out, other in ((drain, source), (source, drain)):
            if other == rail and out != rail:
                pulls.setdefault(out, {}).setdefault(gate, set()).add(kind)
    # a net's inverter: the one gate that pulls it to both rails
    driver = {}
    for out, gates in pulls.items():
        both = [g for g, kinds in gates.items() if kinds == {"n", "p"}]
        if len(both) == 1:
            driver[out] = both[0]
    hops, at = 0, read
    while at != net:
        if at not in driver or hops > 8:
            raise CharError(f"{netlist}: {cell}: {read} does not lead back to {net} through inverters")
        at, hops = driver[at], hops + 1
    return hops % 2 == 0


def lef_area(path, cell):
    """SIZE x BY y of MACRO CELL in the LEF at PATH, in um^2."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise CharError(f"{path}: LEF of {cell} not found") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise CharError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise CharError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# -- the deck -------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    chain: RippleChain
    corner: object              # char.corners.Corner
    preset: int
    rate_mhz: float
    bits: int = BITS
    hits: int = HITS
    fine: float = 1.0           # tmax divided by this

    @property
    def period(self):
        return 1e-6 / self.rate_mhz

    @property
    def tmax(self):
        return min(TMAX_CEILING, max(TMAX_FLOOR, self.period / TMAX_PART)) / self.fine

    def times(self):
        """Frame start and end (the hits' periods), the word's read-out."""
        start = FIRST
        end = start + self.hits * self.period
        return start, end, end + SETTLE

    def title(self):
        return (f"* {self.chain.name} {self.bits}-bit ripple chain, {self.hits} hits at {self.rate_mhz:g} MHz "
                f"from 0x{self.preset:04x} ({self.corner.name})")

    def hit_source(self, vdd):
        """Low at first, rising at the middle of each period and falling at its end."""
        points = [(0, 0)]
        start = self.times()[0]
        for hit in range(self.hits):
            rise = start + (hit + 0.5) * self.period
            fall = start + (hit + 1) * self.period
            points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0)]
        return "vhit hit 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"

    def deck(self, pdk_root):
        chain, corner, vdd = self.chain, self.corner, self.corner.vdd
        if not Path(chain.netlist).is_file():
            raise CharError(f"{chain.netlist}: netlist of {chain.name} not found")
        start, end, read = self.times()
        ics, pulse = chain.preset_lines(self.preset, self.bits, vdd)
        lines = [self.title(), *corner.model_lines(pdk_root, lv_mos_only(chain.netlist)),
                 f".temp {corner.temp:g}", f".include {Path(chain.netlist).resolve()}", "",
                 f"vdd vdd 0 {vdd:g}", self.hit_source(vdd)]
        if pulse:
            lines.append(f"vreset reset_b 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + EDGE:.6g} {vdd:g})")
        elif chain.has_reset:
            lines.append(f"vreset reset_b 0 {vdd:g}")
        lines += ["", *chain.instances(self.bits), "", *ics, "", OPTIONS,
                  f".tran 1p {read + 10e-12:.6g} 0 {self.tmax:.6g}", ""]
        for bit, net in enumerate(chain.read_nets(self.bits)):
            lines.append(f".meas tran first{bit} find v({net}) at={start:.6g}")
            lines.append(f".meas tran last{bit} find v({net}) at={read:.6g}")
        lines += [f".meas tran qvdd integ i(vdd) from={start:.6g} to={end:.6g}",
                  f".meas tran qhit integ i(vhit) from={start:.6g} to={end:.6g}", ".end", ""]
        return "\n".join(lines)

    def wanted(self):
        return ([f"first{b}" for b in range(self.bits)] + [f"last{b}" for b in range(self.bits)]
                + ["qvdd", "qhit"])

    def folder(self, root):
        fine = "" if self.fine == 1 else f"_fine{self.fine:g}"
        return (Path(root) / self.chain.name / self.corner.name
                / f"p{self.preset:04x}_{self.rate_mhz:g}MHz{fine}")


def word_of(volts, vdd):
    """The word that the bits' voltages (bit 0 first) read, or None when
    one sits between 20 % and 80 % of vdd."""
    word = 0
    for bit, v in enumerate(volts):
        if 0.2 * vdd < v < 0.8 * vdd:
            return None
        word |= (v > vdd / 2) << bit
    return word


def counted_right(word, preset, hits=HITS, bits=BITS):
    return word is not None and word == (preset + hits) % (1 << bits)


@dataclass
class Result:
    right: bool
    word: object
    supply_fc: float            # delivered by vdd over the frame
    hit_fc: float               # delivered by the hit source over the frame


def simulate(run, root, pdk_root):
    """Run RUN's deck in its own folder; CharError when its preset was not
    taken or ngspice gave no whole answer."""
    folder = run.folder(root)
    where = folder / "deck.sp"
    values = run_deck(folder, run.deck(pdk_root), run.wanted(), pdk_root)
    vdd, bits = run.corner.vdd, run.bits
    first = word_of([values[f"first{b}"] for b in range(bits)], vdd)
    if first != run.preset:
        shown = "no clean word" if first is None else f"0x{first:04x}"
        raise CharError(f"{where}: preset 0x{run.preset:04x} not taken, read {shown} before the first hit")
    word = word_of([values[f"last{b}"] for b in range(bits)], vdd)
    return Result(counted_right(word, run.preset, run.hits, bits), word,
                  -values["qvdd"] * 1e15, -values["qhit"] * 1e15)


# -- the search -----------------------------------------------------------

def search(reads_right, low=LOW_MHZ, high=HIGH_MHZ, steps=STEPS, what="chain"):
    """The highest rate that READS_RIGHT(rate) passed: both ends first, then
    STEPS bisections. The low end must read right and the high end wrong."""
    if not reads_right(low):
        raise CharError(f"{what}: the low end {low:g} MHz read wrong (no rate of the range counts right)")
    if reads_right(high):
        raise CharError(f"{what}: the high end {high:g} MHz read right (the range holds no limit)")
    for _ in range(steps):
        middle = round((low + high) / 2)
        if middle in (low, high):
            break
        if reads_right(middle):
            low = middle
        else:
            high = middle
    return low


def lower_of(rates):
    """The reported rate of a cell and corner: the lower over the presets."""
    if not rates:
        raise CharError("no preset was run")
    return min(rates.values())


class Progress:
    def __init__(self, planned, stream=sys.stdout):
        self.planned, self.done, self.stream = planned, 0, stream
        self.lock = threading.Lock()
        self.stopped = threading.Event()

    def step(self, text):
        with self.lock:
            self.done += 1
            self.stream.write(f"[{self.done}/{self.planned}] {text}\n")
            self.stream.flush()


def rate_search(chain, corner, preset, root, pdk_root, progress, low=LOW_MHZ, high=HIGH_MHZ, steps=STEPS):
    def reads_right(rate):
        # a failed search elsewhere ends this one before its next run
        if progress.stopped.is_set():
            raise CharError("stopped after another run failed")
        result = simulate(Run(chain, corner, preset, rate), root, pdk_root)
        verdict = "right" if result.right else "wrong"
        shown = "none" if result.word is None else f"0x{result.word:04x}"
        progress.step(f"{chain.name} {corner.name} 0x{preset:04x} {rate:g} MHz: read {shown}, {verdict}")
        return result.right
    return search(reads_right, low, high, steps, f"{chain.name} {corner.name} from 0x{preset:04x}")


def energy(chain, corner, root, pdk_root, progress=None, rate=ENERGY_MHZ, bits=BITS, hits=HITS, fine=1.0):
    """fJ a hit from vdd, and fC a hit from the hit source, counting from 0."""
    run = Run(chain, corner, 0, rate, bits=bits, hits=hits, fine=fine)
    result = simulate(run, root, pdk_root)
    if progress:
        progress.step(f"{chain.name} {corner.name} energy at {rate:g} MHz")
    if not result.right:
        raise CharError(f"{run.folder(root)}/deck.sp: counted wrong at {rate:g} MHz, so its energy means nothing")
    return result.supply_fc * corner.vdd / hits, result.hit_fc / hits


# -- make rate ------------------------------------------------------------

def git_state():
    def git(*args):
        done = subprocess.run(["git", *args], capture_output=True, text=True, cwd=REPO)
        if done.returncode != 0:
            raise CharError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout.strip()
    return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain", "--untracked-files=no"))


def measure(cells, corners, jobs, root, pdk_root, low=LOW_MHZ, high=HIGH_MHZ, steps=STEPS):
    """Every chain's rate at every corner from both presets, and its energy."""
    searches = [(c, k, p) for c in cells for k in corners for p in PRESETS]
    progress = Progress(len(searches) * (2 + steps) + len(cells))
    chains = {c: CHAINS[c] for c in cells}
    all_corners = read_corners()
    for name in corners:
        if name not in all_corners:
            raise CharError(f"corner {name} is not in the limits file")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rates = {s: pool.submit(rate_search, chains[s[0]], all_corners[s[1]], s[2], root, pdk_root,
                                progress, low, high, steps) for s in searches}
        energies = {c: pool.submit(energy, chains[c], all_corners[ENERGY_CORNER], root, pdk_root, progress)
                    for c in cells}
        try:
            rates = {s: f.result() for s, f in rates.items()}
            energies = {c: f.result() for c, f in energies.items()}
        except Exception:
            progress.stopped.set()
            pool.shutdown(cancel_futures=True)
            raise
    rows = []
    for cell in cells:
        by_corner = {k: {p: rates[(cell, k, p)] for p in PRESETS} for k in corners}
        fj, hit_fc = energies[cell]
        rows.append({"cell": cell,
                     "area_um2": round(lef_area(chains[cell].lef_path(pdk_root), cell), 4),
                     "fj_per_hit": round(fj, 2), "hit_fc_per_hit": round(hit_fc, 3),
                     **{f"{k}_mhz": lower_of(by_corner[k]) for k in corners},
                     **{f"{k}_mhz_0x{p:04x}": by_corner[k][p] for k in corners for p in PRESETS}})
    return rows


def run_table(rows, commit, dirty, day):
    return {"commit": commit, "dirty": dirty, "date": day, "chain": rows}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{value:g}" if isinstance(value, float) else str(value)
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def toml_run(name, table):
    lines = [f"[{name}]"]
    lines += [f"{k} = {toml_value(v)}" for k, v in table.items() if k != "chain"]
    for row in table["chain"]:
        lines += ["", f"[[{name}.chain]]"] + [f"{k} = {toml_value(v)}" for k, v in row.items()]
    return lines


HEADER = ["# Written by `make rate` (benches/chain.py run), each run copied in by "
          "`make rate RATE_AS=before` or `make rate RATE_AS=after` (RATE_CELLS=... for some chains)"]


def write_record(path, runs):
    lines = list(HEADER)
    for name in ("before", "after"):
        if name in runs:
            lines += [""] + toml_run(name, runs[name])
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        return {}
    except tomllib.TOMLDecodeError as err:
        raise CharError(f"{path}: garbled TOML: {err}") from None


def record(name, built=OUT / "chain.toml", path=RECORD, cells=None):
    """Copy the run in BUILT into the record at PATH as NAME; with CELLS, only
    those chains, into NAME's run as it stands, each chain keeping the commit
    and date of the run that made it."""
    run = read_record(built)
    if "run" not in run:
        raise CharError(f"{built}: no [run] (`make rate` writes it)")
    new = run["run"]
    stamp = {key: new[key] for key in ("commit", "dirty", "date")}
    rows = [dict(row, **stamp) for row in new["chain"]]
    runs = read_record(path)
    if cells:
        found = {row["cell"] for row in rows}
        missing = [cell for cell in cells if cell not in found]
        if missing:
            raise CharError(f"{built}: no chain of {', '.join(missing)}")
        if name not in runs:
            raise CharError(f"{path}: no {name} run to add {', '.join(cells)} to")
        kept = [row for row in runs[name]["chain"] if row["cell"] not in cells]
        rows = kept + [row for row in rows if row["cell"] in cells]
    runs[name] = dict(stamp, chain=sorted(rows, key=lambda row: list(CHAINS).index(row["cell"])))
    write_record(path, runs)
    print(f"{built} recorded as {name} in {path}" + (f" ({', '.join(cells)})" if cells else ""))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="search every chain's rate and take its energy")
    run.add_argument("--cells", nargs="+", default=list(CHAINS), choices=list(CHAINS))
    run.add_argument("--corners", nargs="+", default=["tt", "ss"])
    run.add_argument("--jobs", type=int, default=4)
    run.add_argument("--steps", type=int, default=STEPS)
    run.add_argument("--low", type=int, default=LOW_MHZ)
    run.add_argument("--high", type=int, default=HIGH_MHZ)
    run.add_argument("--out", default=str(OUT / "chain.toml"))
    run.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    keep = sub.add_parser("record", help=f"copy build/rate/chain.toml into {RECORD}")
    keep.add_argument("name", choices=["before", "after"])
    keep.add_argument("--cells", nargs="+", choices=list(CHAINS), help="only these chains, into the run as it stands")
    one = sub.add_parser("one", help="one run, to look at a point (build/rate/one/)")
    one.add_argument("cell", choices=list(CHAINS))
    one.add_argument("corner")
    one.add_argument("preset", type=lambda text: int(text, 0))
    one.add_argument("rate_mhz", type=float)
    one.add_argument("--fine", type=float, default=1.0, help="divide the time step cap by this")
    one.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = ap.parse_args(argv)
    if args.command == "record":
        record(args.name, cells=args.cells)
        return
    if args.command == "one":
        corners = read_corners()
        if args.corner not in corners:
            raise CharError(f"corner {args.corner} is not in the limits file")
        run = Run(CHAINS[args.cell], corners[args.corner], args.preset, args.rate_mhz, fine=args.fine)
        result = simulate(run, OUT / "one", args.pdk_root)
        shown = "none" if result.word is None else f"0x{result.word:04x}"
        print(f"{run.folder(OUT / 'one')}: tmax {run.tmax * 1e12:g} ps, read {shown}, "
              f"{'right' if result.right else 'wrong'}, supply {result.supply_fc:.2f} fC "
              f"({result.supply_fc * run.corner.vdd / run.hits:.2f} fJ a hit), hit source {result.hit_fc:.3f} fC")
        return
    commit, dirty = git_state()
    rows = measure(args.cells, args.corners, args.jobs, OUT / "runs", args.pdk_root,
                   args.low, args.high, args.steps)
    table = run_table(rows, commit, dirty, date.today().isoformat())
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(["# Written by `make rate` (benches/chain.py run)", ""]
                              + toml_run("run", table)) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    exit_on_error(main)
