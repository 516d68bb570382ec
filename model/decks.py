"""Plain ngspice decks of the project, run on the netlist that signoff hands a command bench."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path.cwd()
BENCHES = ROOT / "benches"

CELL_INCLUDE = re.compile(r"^\.include\s+\.\./spice/(\S+)\.spice\s*$", re.IGNORECASE)
OTHER_INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
ROOTED = re.compile(r"\$ROOT/([^\"'\s\]]+)")


class SimulationError(RuntimeError):
    pass


def channel_top(folder):
    """spice/rishold.spice without its includes, since the netlist holds the leaf cells."""
    lines = (ROOT / "spice" / "rishold.spice").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    path = Path(folder) / "rishold_top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def rooted(line, folder):
    """A line with each $ROOT/path made a copy of that file in the deck's folder, named in lower
    case. ngspice expands no variables and lowers the case of a deck's text outside its .include
    lines, so an absolute path through a folder with capitals would name no file; signoff's own
    decks copy their files in the same way."""
    def copy(match):
        source = ROOT / match.group(1)
        if not source.is_file():
            raise SimulationError(f"{source}: missing")
        target = Path(folder) / source.name.lower()
        shutil.copyfile(source, target)
        return f"./{target.name}"
    return ROOTED.sub(copy, line)


def inlined(path, folder):
    """An included bench file's lines, with its $ROOT files copied beside the deck."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    return [f"* {path.name}"] + [rooted(line, folder) for line in path.read_text().splitlines()]


def compose(deck, folder, header, netlist, params=None):
    """The deck with the corner's header and netlist in place of its cell includes.

    Relative includes are taken from benches/, a file under $ROOT is copied beside the deck, and each
    entry of params replaces the deck's own .param line of that name.
    """
    folder = Path(folder)
    lines = (BENCHES / deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    out = [title, f".include {header}", f".include {netlist}"]
    params = dict(params or {})
    for line in body:
        cell = CELL_INCLUDE.match(line)
        other = OTHER_INCLUDE.match(line)
        if cell:
            if cell.group(1) == "rishold":
                out.append(f".include {channel_top(folder)}")
            continue
        if other:
            out.extend(inlined(BENCHES / other.group(1), folder))
            continue
        name = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if name and name.group(1) in params:
            out.append(f".param {name.group(1)} = {params.pop(name.group(1))}")
            continue
        out.append(rooted(line, folder))
    if params:
        raise SimulationError(f"{deck}: no .param line for {', '.join(params)}")
    path = folder / "run.sp"
    path.write_text("\n".join(out) + "\n")
    return path


class Running:
    """A deck started in a folder of its own, whose log is read when it ends."""

    def __init__(self, deck, folder, header, netlist, params=None, tag=None):
        self.deck = deck
        self.folder = Path(folder) / (tag or Path(deck).stem)
        self.folder.mkdir(parents=True, exist_ok=True)
        path = compose(deck, self.folder, header, netlist, params)
        self.log_path = self.folder / "run.log"
        with open(self.log_path, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder,
                                            stdout=log, stderr=subprocess.STDOUT)

    def finish(self):
        """Wait for the run; its folder and the log's text."""
        code = self.process.wait()
        log = self.log_path.read_text()
        if code != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"{self.deck}: ngspice failed, see {self.log_path}")
        return self.folder, log


def run(deck, folder, header, netlist, params=None, tag=None):
    """Run one deck in a folder of its own and return that folder and the log's text."""
    return Running(deck, folder, header, netlist, params, tag).finish()


def printed(log, name):
    """A value that the deck printed as 'name = number'."""
    match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"the log prints no {name}")
    try:
        return float(match[-1])
    except ValueError:
        raise SimulationError(f"{name} = {match[-1]} is not a number") from None
