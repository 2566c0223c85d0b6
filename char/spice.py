"""ngspice runs of the characterisation: the extracted netlist, one deck per
run in a folder of its own, one thread each, and the .meas results read back.

A run whose ngspice exits non-zero, prints an error or misses a measurement
that the caller needs raises CharError naming the deck and saying what
ngspice printed for it: no output, "failed" or nan. A number that cannot be
read whole (a cut exponent) is an error naming the log and its line.
"""

import math
import re
import subprocess
from contextlib import contextmanager
from pathlib import Path

from char.errors import CharError

# The kit's compiled device models that ngspice loads before a deck (the
# same list as signoff's .spiceinit).
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
RESULT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
NUMBER_START = re.compile(r"[-+]?\.?[0-9]")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)
MEAS_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)\b.*\bfailed!?\s*$", re.I)
# Integration: gear, a tight relative tolerance, and the measured edges
# interpolated between points no farther apart than the caller's tmax.
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"


class Printed(str):
    """What ngspice printed for a measurement that has no value: failed, nan."""


def subckt_ports(netlist, cell):
    """The port names of `.subckt CELL` in NETLIST, in order; CharError if
    the file or the subcircuit is missing."""
    path = Path(netlist)
    if not path.is_file():
        raise CharError(f"{path}: netlist of {cell} not found (`signoff extract` writes it)")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            if not any(l.strip().lower().startswith(".ends") for l in lines[i + 1:]):
                raise CharError(f"{path}: .subckt {cell} has no .ends (garbled netlist)")
            return ports
    raise CharError(f"{path}: no .subckt {cell}")


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise CharError(f"{osdi / name}: kit device model not found")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def parse_results(text, where="ngspice log", first=1):
    """Every 'name = value' line of an ngspice log, by lower-case name: a
    float, or Printed for failed and nan (and a `.meas ... failed!` line).
    A value that starts as a number but is not one whole (1.25e-) is an
    error naming WHERE and the line (numbered from FIRST)."""
    found = {}
    for number, line in enumerate(text.splitlines(), first):
        failed = MEAS_FAILED.match(line)
        if failed:
            found.setdefault(failed.group(1).lower(), Printed("failed"))
            continue
        m = RESULT.match(line)
        if not m:
            continue
        name, value = m.group(1).lower(), m.group(2)
        if NUMBER.fullmatch(value):
            found[name] = float(value)
        elif NOT_FINITE.fullmatch(value):
            found[name] = Printed(value)
        elif value.lower().startswith("failed"):
            found[name] = Printed("failed")
        elif NUMBER_START.match(value):
            raise CharError(f"{where}, line {number}: '{line.strip()}': {value} is not a whole number")
    return found


def pick(results, wanted, where):
    """The WANTED values of RESULTS; CharError naming WHERE and what ngspice
    printed for the first one missing."""
    for name in wanted:
        value = results.get(name.lower())
        if value is None:
            raise CharError(f"{where}: measurement {name} did not come out: no output (see run.log)")
        if isinstance(value, Printed) or not math.isfinite(value):
            raise CharError(f"{where}: measurement {name} did not come out: ngspice printed {value} "
                            f"(see run.log)")
    return {name: results[name.lower()] for name in wanted}


def error_lines(log):
    """ngspice's error lines, leaving out a measurement's own (the missing
    value says which)."""
    return [l.strip() for l in log.splitlines()
            if (l.strip().lower().startswith("error") and "measure" not in l.lower())
            or "simulation interrupted" in l.lower() or "aborted" in l.lower()]


def run_deck(folder, deck, wanted, pdk_root):
    """Write DECK (text) into FOLDER, run ngspice there and return the
    measurements named in WANTED as a dict; CharError for a failed run or a
    missing measurement. Inside shared_session(), the deck goes to that
    session's ngspice instead (the same figures, one start-up)."""
    if _shared is not None and _shared.pdk_root == pdk_root:
        return _shared.run(folder, deck, wanted)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, errors="replace")
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise CharError(f"{folder}/deck.sp: ngspice exited {done.returncode} (see run.log)")
    errors = error_lines(log)
    if errors:
        raise CharError(f"{folder}/deck.sp: {errors[0]}")
    return pick(parse_results(log, f"{folder}/deck.sp: run.log"), wanted, f"{folder}/deck.sp")


# -- one ngspice for a series of decks ------------------------------------

def deck_parts(deck):
    """(shape, values, commands) of a deck's text: SHAPE every line that must
    stay the same within a session (values masked), VALUES each V or C
    element's value text, COMMANDS its .tran and .meas lines as commands."""
    shape, values, commands = [], {}, []
    for line in deck.splitlines()[1:]:
        words = line.split(None, 3)
        low = line.strip().lower()
        if low.startswith((".tran", ".meas")):
            commands.append(line.strip()[1:])
        elif low == ".end" or not low:
            continue
        elif words[0][0] in "vVcC" and len(words) == 4:
            kind = "pwl" if words[3].lower().startswith("pwl(") else words[0][0].lower()
            shape.append(f"{words[0]} {words[1]} {words[2]} <{kind}>")
            values[words[0].lower()] = (kind, words[3])
        else:
            shape.append(line)
    return shape, values, commands


def alter_command(name, kind, value):
    if kind == "pwl":
        inside = value[value.index("(") + 1:value.rindex(")")]
        return f"alter @{name}[pwl] = [ {inside} ]"
    return f"alter {name} = {value}"


class Session:
    """ngspice in pipe mode (-p) on one circuit, for decks that differ from
    it only in their title, .tran and .meas lines and the values of their
    sources and capacitors: those are altered and the transient run again,
    which saves reading the kit's models (about half of a short run's CPU)
    for every deck after the first. A deck of another shape starts a new
    ngspice. Each deck still gets its own deck.sp and run.log."""

    def __init__(self, pdk_root):
        self.pdk_root = pdk_root
        self.process = None
        self.shape = None
        self.values = {}
        self.where = None
        self.count = 0
        self.decks = 0

    def start(self, folder, deck, shape, values):
        self.close()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(self.pdk_root))
        circuit = [l for l in deck.splitlines()
                   if not l.strip().lower().startswith((".tran", ".meas", ".end"))]
        (folder / "session.sp").write_text("\n".join(circuit + [".end", ""]))
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "session.sp"], cwd=folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, errors="replace")
        except FileNotFoundError:
            raise CharError("ngspice is not on PATH") from None
        self.shape, self.values, self.where = shape, dict(values), folder / "session.sp"
        log = self.send(["set noaskquit"])
        errors = error_lines(log)
        if errors:
            self.close()
            raise CharError(f"{folder}/session.sp: {errors[0]}")
        return log

    def send(self, commands):
        """Send COMMANDS and return ngspice's output up to their end."""
        self.count += 1
        mark = f"@@done {self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {mark}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        out = []
        for line in self.process.stdout:
            if line.strip() == mark:
                return "".join(out)
            out.append(line)
        code = self.process.wait()
        self.process = None
        raise CharError(f"{self.where}: ngspice stopped (exit {code}) in a session:\n{''.join(out[-20:])}")

    def run(self, folder, deck, wanted):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        shape, values, commands = deck_parts(deck)
        log = ""
        if self.process is None or shape != self.shape:
            log = self.start(folder, deck, shape, values)
        (folder / ".spiceinit").write_text(spiceinit(self.pdk_root))
        (folder / "deck.sp").write_text(deck)
        alters = [alter_command(name, *value) for name, value in values.items()
                  if self.values.get(name) != value]
        self.values.update(values)
        tran = [c for c in commands if c.lower().startswith("tran")]
        meas = [c for c in commands if not c.lower().startswith("tran")]
        self.decks += 1
        header = f"* deck {self.decks} of the ngspice session on {self.where}\n"
        log += self.send(alters + tran)
        measured = self.send(meas + ["destroy all"])
        (folder / "run.log").write_text(header + log + measured)
        errors = error_lines(log + measured)
        if errors:
            raise CharError(f"{folder}/deck.sp: {errors[0]} (ngspice session, see run.log)")
        first = (header + log).count("\n") + 1
        return pick(parse_results(measured, f"{folder}/deck.sp: run.log", first), wanted, f"{folder}/deck.sp")

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.stdout.read()
            self.process.wait()
            self.process = None


class Sessions:
    """Up to MOST sessions open at once, one for each circuit shape, so that
    runs that take turns between a few circuits (the two states of a pulse
    try) keep theirs; the one used longest ago is closed first."""

    MOST = 4

    def __init__(self, pdk_root):
        self.pdk_root = pdk_root
        self.open = {}

    def run(self, folder, deck, wanted):
        shape = "\n".join(deck_parts(deck)[0])
        session = self.open.pop(shape, None)
        if session is None:
            if len(self.open) >= self.MOST:
                self.open.pop(next(iter(self.open))).close()
            session = Session(self.pdk_root)
        self.open[shape] = session
        return session.run(folder, deck, wanted)

    def close(self):
        for session in self.open.values():
            session.close()
        self.open = {}


_shared = None


@contextmanager
def shared_session(pdk_root):
    """Within it, run_deck sends decks to Sessions (each started at its first deck)."""
    global _shared
    outer, _shared = _shared, Sessions(pdk_root)
    try:
        yield _shared
    finally:
        _shared.close()
        _shared = outer
