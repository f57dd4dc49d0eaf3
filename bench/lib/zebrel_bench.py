# Zebrel bench support

import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "spice"
LOADS = ROOT / "bench" / "lib" / "loads.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice runs at once from one bench, whatever its threads ask for
JOBS = int(os.environ.get("ZEBREL_NGSPICE_JOBS", "2"))
_SLOTS = threading.BoundedSemaphore(JOBS)


class BenchError(Exception):
    pass


class Corner:
    """The conditions that the sign-off command hands a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError("not set: " + " ".join(missing) + " (run through signoff, or bench/local)")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ.get("SIGNOFF_PROCESS", self.name)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, deck, name, cells=None, files=None, usage=None):
        """Run deck in a folder of its own with the corner's header, the cells (the corner's netlist, or
        the text given) and the bench loads beside it, as header.spice, cells.spice and loads.spice."""
        placed = {"header.spice": self.header, "cells.spice": self.netlist if cells is None else cells,
                  "loads.spice": LOADS, **(files or {})}
        return ngspice(deck, self.folder, name, usage, placed)

    def includes(self, *parents, before=()):
        """Model and cell lines for a deck. Files in before come first, since ngspice keeps a subcircuit's first definition."""
        lines = [f'.include "{self.header}"']
        lines += [f'.include "{path}"' for path in before]
        lines += [f'.include "{self.netlist}"']
        lines += [f'.include "{SPICE / (parent + ".spice")}"' for parent in parents]
        return "\n".join(lines)


def fill(template, **values):
    """The text of a deck template (a path, or the text itself) with every @NAME@ filled. A hole left
    without a value is an error, quoted or not."""
    text = template.read_text() if isinstance(template, Path) else template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        where = template if isinstance(template, Path) else "the deck"
        raise BenchError(f"{where}: no value for {' '.join(left)}")
    return text


def wrap(words, width=100):
    """Break a long SPICE line into continuation lines of at most width characters."""
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    return "\n".join([*lines, line])


def say(text):
    print(f"[{Path(sys.argv[0]).parent.name}] {text}", file=sys.stderr, flush=True)


def counted(command, cwd, output, errors, env=None):
    """Run command with its output and errors into files, and return its exit code, CPU and wall seconds.

    The CPU time is the process's own and its children's, read from wait4, so runs started from
    several threads are each timed apart."""
    started = time.time()
    with open(output, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err, stdin=subprocess.DEVNULL,
                                   env=env)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, time.time() - started


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def ngspice(deck, folder, name, usage=None, files=None):
    """Run one batch deck in its own folder and return its log. files maps a file name in that folder
    to the path that it links to, or to its text. A dict given as usage receives the run's cpu_s and
    wall_s."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for file_name, source in (files or {}).items():
        place = folder / file_name
        place.unlink(missing_ok=True)
        if isinstance(source, Path):
            place.symlink_to(source.resolve())
        else:
            place.write_text(source)
    (folder / f"{name}.spice").write_text(deck)
    return _simulated(folder, name, usage)


def _simulated(folder, name, usage):
    output, errors = folder / f"{name}.stdout", folder / f"{name}.stderr"
    with _SLOTS:
        code, cpu, wall = counted(["ngspice", "-b", f"{name}.spice"], folder, output, errors)
    log = output.read_text(errors="replace") + errors.read_text(errors="replace")
    output.unlink()
    errors.unlink()
    (folder / f"{name}.log").write_text(log)
    if usage is not None:
        usage.update(cpu_s=cpu, wall_s=wall)
    fatal = re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b.*|simulation\(s\) aborted|Timestep too small", log)
    if code != 0 or fatal:
        raise BenchError(f"ngspice failed in {folder}: {fatal[0] if fatal else 'exit ' + str(code)}")
    return log


def measures(log, *names):
    """The named measures of a log; a missing or failed one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})", log)
        if not found or re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", log):
            raise BenchError(f"measure {name} missing or failed")
        values[name] = float(found[-1])
    return values


def printed(text, source):
    """Every 'name = value' line of a tool's output, in order, as (name, number, text), the number None
    where the value is no number. Any other line that is not blank is an error."""
    found = []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (.*?)\s*", line)
        if match:
            found.append((match[1], float(match[2]) if re.fullmatch(NUMBER, match[2]) else None, match[2]))
        elif line.strip():
            raise BenchError(f"{source}: unparsed line {line.strip()!r}")
    return found


def parallel(function, items, workers=3):
    """function(item) for every item, at most workers at once, in order."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(function, items))


def _cell_name(statement):
    """The subcircuit that an instance line names: its last word that is no parameter."""
    plain = [word for word in re.split(r"\s\$\s|;", statement)[0].split()[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


def device_count(files, top):
    """Kit devices in the flattened top cell, counted through every subcircuit level."""
    cells, current = {}, None
    for file in files:
        text = Path(file).read_text().replace("\n+", " ")
        for line in text.split("\n"):
            words = re.split(r"\s\$\s|;", line)[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = cells.setdefault(words[1].lower(), [])
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                current.append(_cell_name(line))
            elif current is not None and head[0] in "mrcl":
                current.append("sky130_primitive")

    def count(cell, seen=()):
        if cell.startswith("sky130_") or cell == "sky130_primitive":
            return 1
        if cell not in cells:
            raise BenchError(f"no subcircuit {cell} while counting devices")
        if cell in seen:
            raise BenchError(f"subcircuit {cell} instantiates itself")
        return sum(count(child, (*seen, cell)) for child in cells[cell])

    return count(top.lower())


def read_columns(path, *columns):
    """The time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames.
    A row with the wrong field count, a field that is not a finite number or a time that does not
    increase is an error, as in zebrel-measure."""
    try:
        handle = open(path)
    except OSError as error:
        raise BenchError(f"{path}: cannot open file ({error.strerror})") from None
    with handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise BenchError(f"{path}: line 1 is not a header that starts with 'time'")
        missing = [column for column in columns if column not in names]
        if missing:
            raise BenchError(f"{path} has no column {' '.join(missing)}")
        indices = [names.index(column) for column in columns]
        data = [[] for _ in range(len(columns) + 1)]
        for number, line in enumerate(handle, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise BenchError(f"{path}: line {number} has {len(words)} fields, header has {len(names)}")
            try:
                row = [float(word) for word in words]
            except ValueError:
                row = []
            if len(row) != len(words) or not all(math.isfinite(value) for value in row):
                raise BenchError(f"{path}: line {number}: a field is not a number")
            if data[0] and not row[0] > data[0][-1]:
                raise BenchError(f"{path}: line {number}: time {row[0]:.12g} s does not increase")
            data[0].append(row[0])
            for slot, index in enumerate(indices, 1):
                data[slot].append(row[index])
    if len(data[0]) < 2:
        raise BenchError(f"{path} has {len(data[0])} data rows, fewer than 2")
    return data


def require_within(name, value, centre, tolerance):
    """value, when it lies within centre +- tolerance; otherwise an error."""
    if not abs(value - centre) <= tolerance:
        raise BenchError(f"{name} = {value:.6g} lies outside {centre:.6g} +- {tolerance:.6g}")
    return value


def crossings(times, values, level):
    """Times at which values cross level by linear interpolation, each with +1 rising and -1 falling."""
    found = []
    for k in range(1, len(times)):
        low, high = values[k - 1] - level, values[k] - level
        if (low < 0) != (high < 0):
            found.append((times[k - 1] + (times[k] - times[k - 1]) * low / (low - high), 1 if high > low else -1))
    return found


def value_at(times, values, moment):
    """values at moment, by linear interpolation between samples."""
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        middle = (lo + hi) // 2
        if times[middle] <= moment:
            lo = middle
        else:
            hi = middle
    span = times[hi] - times[lo]
    return values[lo] + (0 if span == 0 else (moment - times[lo]) / span * (values[hi] - values[lo]))


def rising_edges(times, values, level):
    """Times at which values rise through level, by linear interpolation."""
    edges = []
    for k in range(1, len(times)):
        if values[k - 1] < level <= values[k]:
            edges.append(times[k - 1] + (times[k] - times[k - 1]) * (level - values[k - 1]) / (values[k] - values[k - 1]))
    return edges


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def cpu_seconds():
    """User and system CPU of this process and every child that it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_SELF),
                                                              resource.getrusage(resource.RUSAGE_CHILDREN)))
