# ngspice runner
import hashlib
import json
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

BUILD = Path(os.environ.get("QUALTICK_BUILD", "build"))
# measures named try_* belong to search trials, whose failure fails the trial and not the deck
TRIAL_ERROR = re.compile(r"^\s*(Error: measure\s+try_\w+|meas \w+ try_\w+ .*failed!|Error: &?try_\w+: no such)")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command available", re.I)
# a transient that ngspice stops prints both lines; a search deck may run it again and count it
STOPPED = re.compile(r"timestep too small", re.I)
STOPPED_TOO = re.compile(r"^\s*tran simulation\(s\) aborted\s*$", re.I)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class DeckError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    netlist: Path
    process: str
    results: list = field(default_factory=list)
    seconds: float = 0.0


_version = None


def ngspice_version():
    global _version
    if _version is None:
        try:
            out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
        except FileNotFoundError:
            raise DeckError("ngspice is not on PATH")
        match = re.search(r"ngspice-(\S+)", out)
        if not match:
            raise DeckError("ngspice did not print its version")
        _version = match.group(1)
    return _version


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


_file_digests = {}


def cache_key(deck):
    parts = [deck.text]
    for path in (deck.netlist, kit.model_path(deck.process), kit.osdi_path()):
        path = Path(path)
        stamp = (str(path), path.stat().st_mtime_ns, path.stat().st_size)
        if stamp not in _file_digests:
            _file_digests[stamp] = _digest(path)
        parts.append(_file_digests[stamp])
    parts.append(ngspice_version())
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def parse_results(output):
    """RESULT lines as a list of dicts; any ngspice error or unparsed value raises."""
    rows = []
    stopped = []
    for line in output.splitlines():
        if TRIAL_ERROR.match(line):
            continue
        if STOPPED.search(line) or STOPPED_TOO.match(line):
            stopped.append(line.strip())
            continue
        if ERROR.search(line):
            raise DeckError(f"ngspice error: {line.strip()}")
        if not line.startswith("RESULT"):
            continue
        fields = line.split()[1:]
        if len(fields) % 2:
            raise DeckError(f"RESULT line with a missing value: {line.strip()}")
        row = {}
        for key, value in zip(fields[0::2], fields[1::2]):
            if NUMBER.match(value):
                row[key] = float(value)
            elif key in ("kind", "status", "table", "edge"):
                row[key] = value
            else:
                raise DeckError(f"RESULT value does not parse: {key}={value}")
        # a failure printed by the deck is reported ahead of the errors that follow from it
        if row.get("status") == "fail":
            from .search import FAIL_CODES
            code = int(row.get("code", 0))
            raise DeckError(f"{row['kind']} failed with code {code}, {FAIL_CODES.get(code, 'no reason given')}: {row}")
        rows.append(row)
    if not rows:
        raise DeckError("deck printed no RESULT line")
    # every stopped transient must be one that a search ran again
    stops = sum(1 for line in stopped if STOPPED.search(line))
    recovered = int(sum(row.get("aborts", 0) for row in rows))
    if stops != recovered or len(stopped) != 2 * stops:
        first = next((line for line in stopped if STOPPED.search(line)), stopped[0] if stopped else "")
        raise DeckError(f"ngspice error: {first} ({stops} transients stopped, {recovered} run again by the deck)")
    return rows


def spiceinit():
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi {kit.osdi_path()}\n"


_locks = {}
_locks_guard = threading.Lock()


def slot_count():
    """How many ngspice runs this process starts at once: one per core it may use, or
    QUALTICK_SPICE_SLOTS where several processes share the cores (the parallel unit tests give each
    worker one)."""
    text = os.environ.get("QUALTICK_SPICE_SLOTS")
    if text is None:
        return len(os.sched_getaffinity(0))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"QUALTICK_SPICE_SLOTS is '{text}'; it must be a whole number of at least 1")
    return int(text)


# at most one ngspice process per core at a time, whatever the threads above ask for
_slots = threading.BoundedSemaphore(slot_count())


def run_folder(key):
    """The folder a deck runs in: one per deck and process, since parallel test workers may run
    the same deck at once."""
    return BUILD / "runs" / f"{key[:16]}.{os.getpid()}"


def run(deck, use_cache=True, expected=None):
    """Run one deck in its own folder; two threads given the same deck share one run."""
    key = cache_key(deck)
    with _locks_guard:
        lock = _locks.setdefault(key, threading.Lock())
    with lock:
        return _run(deck, key, use_cache, expected)


def _run(deck, key, use_cache, expected):
    cache = BUILD / "cache" / f"{key}.json"
    if use_cache and cache.is_file():
        deck.results = json.loads(cache.read_text())["results"]
        return deck.results
    folder = run_folder(key)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck.text)
    with _slots:
        started = time.perf_counter()
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        deck.seconds = time.perf_counter() - started
    output = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(output)
    # a failure the deck printed is the reason, ahead of the exit status that follows from it
    try:
        results = parse_results(output)
    except DeckError as error:
        raise DeckError(f"{deck.name}: {error} (log {folder}/ngspice.log)")
    if proc.returncode != 0:
        raise DeckError(f"{deck.name}: ngspice exited {proc.returncode}, see {folder}/ngspice.log")
    if expected is not None and len(results) != expected:
        raise DeckError(f"{deck.name}: {len(results)} RESULT lines where {expected} were due")
    deck.results = results
    cache.parent.mkdir(parents=True, exist_ok=True)
    # written whole and then renamed, so that another process never reads half a file
    partial = cache.with_name(f"{cache.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(json.dumps({"deck": deck.name, "results": results}))
    os.replace(partial, cache)
    return results
