# Zebrel run cache
#
# A batch ngspice run is a function of its deck, the files that the deck includes, the start-up
# file in its folder and the simulator. Two runs that agree in all of them give the same outputs,
# so the second takes the first one's outputs. The loop bench and the model bench fit the same
# model tables at a corner, and a planted fault in one block leaves the fit's runs of the other
# blocks unchanged; each of those runs is simulated once.
#
# The key holds the deck with every include replaced by the digest of the included file, taken
# the same way through every level, so a run folder's path does not enter it and any change in an
# included file does. Only the runs that ask for it are cached, and a failed run is not stored.

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

FORMAT = "zebrel run cache 1"
ENVIRONMENT = "ZEBREL_RUN_CACHE"
DEFAULT = Path(__file__).resolve().parents[2] / "build" / "run-cache"
# .include FILE, .inc FILE and .lib FILE SECTION; a .lib with one word opens a section
INCLUDE = re.compile(r"""^([ \t]*\.(?:include|inc|lib)[ \t]+)("[^"\n]*"|'[^'\n]*'|[^\s'"]+)([ \t]+\S+)?[ \t]*$""",
                     re.IGNORECASE | re.MULTILINE)


class CacheError(Exception):
    pass


def _digest(*parts):
    hashed = hashlib.sha256()
    for part in parts:
        data = part if isinstance(part, bytes) else part.encode()
        hashed.update(len(data).to_bytes(8, "little"))
        hashed.update(data)
    return hashed.hexdigest()


def _resolved(text, base, seen, memo):
    """text with each include's file name replaced by that file's digest."""
    def replace(match):
        head, name, section = match[1], match[2].strip("\"'"), match[3]
        if head.strip().lower().startswith(".lib") and section is None:
            return match[0]
        path = Path(os.path.expandvars(os.path.expanduser(name)))
        if not path.is_absolute():
            path = base / path
        return f"{head}<{file_digest(path, seen, memo)}>{section or ''}"
    return INCLUDE.sub(replace, text)


def file_digest(path, seen=(), memo=None):
    """Digest of a file's text with its includes resolved, relative ones against its own folder."""
    memo = {} if memo is None else memo
    path = Path(path).resolve()
    if path in seen:
        raise CacheError(f"{path} includes itself")
    if path not in memo:
        try:
            text = path.read_text(errors="surrogateescape")
        except OSError as error:
            raise CacheError(f"cannot read included file {path} ({error.strerror})") from None
        memo[path] = _digest("file", _resolved(text, path.parent, (*seen, path), memo))
    return memo[path]


_SIMULATOR = {}


def simulator_digest(program="ngspice"):
    """Digest of the simulator's executable, the start-up script that it reads first and the
    start-up file in the home folder, which it reads before the one in the run folder."""
    if program not in _SIMULATOR:
        found = shutil.which(program)
        if not found:
            raise CacheError(f"no {program} on the path")
        binary = Path(found).resolve()
        parts = [binary.read_bytes()]
        spinit = binary.parent.parent / "share" / program / "scripts" / "spinit"
        if spinit.is_file():
            parts.append(spinit.read_bytes())
        home = Path(os.path.expanduser("~")) / ".spiceinit"
        parts.append(home.read_bytes() if home.is_file() else b"no home start-up file")
        _SIMULATOR[program] = _digest(*parts)
    return _SIMULATOR[program]


def run_key(deck, init, folder, outputs):
    """The key of a run of deck in folder, with init as its start-up file, keeping outputs."""
    memo = {}
    return _digest(FORMAT, simulator_digest(), init, _resolved(deck, Path(folder), (), memo), " ".join(outputs))


class Store:
    """Finished runs, a folder each, named by key."""

    def __init__(self, root=None):
        self.root = Path(root or os.environ.get(ENVIRONMENT) or DEFAULT)
        self.root.mkdir(parents=True, exist_ok=True)

    def locked(self, key):
        """A lock held while one process runs or reads the run of key; another waits for it."""
        handle = open(self.root / f"{key}.lock", "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
        return handle

    def fetch(self, key, names, folder):
        """Copy the stored files into folder and return the run's origin, or None if none is stored."""
        entry = self.root / key
        if not (entry / "origin").is_file():
            return None
        for name in names:
            shutil.copyfile(entry / name, Path(folder) / name)
        return (entry / "origin").read_text().strip()

    def keep(self, key, names, folder):
        """Store the files of a finished run; a half-written entry never carries an origin."""
        entry, partial = self.root / key, self.root / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for name in names:
            shutil.copyfile(Path(folder) / name, partial / name)
        (partial / "origin").write_text(f"{Path(folder).resolve()}\n")
        shutil.rmtree(entry, ignore_errors=True)
        partial.rename(entry)
