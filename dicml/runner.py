"""Run ngspice decks in batch, in parallel across the cores, cached under build/sim by content.

A deck is plain text (netlist + .control script). Each job runs `ngspice -b deck.sp` in its own
folder build/sim/<sha256 of deck>/, so files a deck writes (wrdata) land beside it. A job whose
folder already holds an `ok` marker is not run again. A failed run (non-zero exit, ngspice error
text, a failed `meas`, a timeout) raises SimError naming the deck's path and quoting ngspice.

We call the ngspice binary directly rather than through spicelib's SimRunner: we need a per-job
working folder, our own cache key and ngspice's error text verbatim; spicelib is used to read
binary raw files where a bench wants whole waveforms (dicml.runner.read_raw).
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dicml import BUILD

SIM_DIR = BUILD / "sim"
DEFAULT_TIMEOUT_S = 1800.0   # the 2 GHz supply-current decks (1 ps steps) take ~200 s on one core
# ngspice prints these when an analysis did not complete or a measurement could not be made.
ERROR_PATTERNS = (
    r"^Error[: ].*",
    r".*[Tt]imestep too small.*",
    r".*simulation\(s\) aborted.*",
    r".*doAnalyses:.*",
    r"^\s*\S+\s+failed!?\s*$",          # meas failures print "<name> failed!" in some versions
    r".*meas.*failed.*",
    r".*no such vector.*",
    r".*singular matrix.*",
    r".*Could not find include file.*",
    r".*unknown subckt.*",
    r".*Unable to find definition of model.*",
)
_error_re = re.compile("|".join(f"(?:{p})" for p in ERROR_PATTERNS), re.MULTILINE | re.IGNORECASE)
_value_re = re.compile(r"^\s*([A-Za-z_][\w.\[\]@#:]*)\s*=\s*([-+0-9.eE]+(?:[eE][-+]?\d+)?)", re.MULTILINE)


class SimError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str           # for progress lines: "toggle conventional ss:1.62:125"
    text: str
    timeout_s: float = DEFAULT_TIMEOUT_S
    allow_errors: bool = False   # a bench that expects ngspice to complain may inspect errors itself

    @property
    def key(self) -> str:
        return hashlib.sha256(self.text.encode()).hexdigest()[:20]


@dataclass
class Result:
    deck: Deck
    folder: Path
    stdout: str
    elapsed_s: float
    cached: bool
    errors: list[str] = field(default_factory=list)

    @property
    def path(self) -> Path:
        return self.folder / "deck.sp"

    @property
    def values(self) -> dict[str, float]:
        """Every `name = number` line ngspice printed (meas and print output), last one wins."""
        return {m.group(1).lower(): float(m.group(2)) for m in _value_re.finditer(self.stdout)}

    def value(self, name: str) -> float:
        vals = self.values
        if name.lower() not in vals:
            raise SimError(f"{self.path}: ngspice printed no value named {name!r}\n{tail(self.stdout)}")
        return vals[name.lower()]

    def file(self, name: str) -> Path:
        return self.folder / name


def tail(text: str, n: int = 25) -> str:
    return "\n".join(text.strip().splitlines()[-n:])


def ngspice_errors(text: str) -> list[str]:
    return [m.group(0).strip() for m in _error_re.finditer(text)]


def default_jobs() -> int:
    # the cores this process may use (taskset, CI containers), not the machine's count
    return int(os.environ.get("DICML_JOBS", len(os.sched_getaffinity(0)) or 1))





def _run_one(deck: Deck, use_cache: bool) -> Result:
    folder = SIM_DIR / deck.key
    if use_cache and (folder / "ok").exists():
        out = (folder / "stdout.txt").read_text()
        return Result(deck, folder, out, 0.0, True)
    # Run in a private folder and move it into place when done, so two processes (or threads)
    # running the same deck never delete each other's files.
    SIM_DIR.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{deck.key}.", dir=SIM_DIR))
    (work / "deck.sp").write_text(deck.text)
    start = time.monotonic()
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                              text=True, timeout=deck.timeout_s)
    except subprocess.TimeoutExpired:
        raise SimError(f"{work/'deck.sp'}: ngspice did not finish within {deck.timeout_s:g} s ({deck.name})") from None
    elapsed = time.monotonic() - start
    out = proc.stdout + "\n" + proc.stderr
    (work / "stdout.txt").write_text(out)
    errors = ngspice_errors(out)
    if proc.returncode != 0 and not errors:
        errors = [f"ngspice exited with code {proc.returncode}"]
    if errors and not deck.allow_errors:
        raise SimError(f"{work/'deck.sp'} ({deck.name}): ngspice reported:\n  " + "\n  ".join(errors[:8])
                       + f"\n--- last lines ---\n{tail(out)}")
    (work / "ok").write_text("")
    if (folder / "ok").exists():
        # another process finished the same deck first: leave its folder alone, use ours
        folder = work
    else:
        shutil.rmtree(folder, ignore_errors=True)   # a stale, unfinished run
        try:
            work.rename(folder)
        except OSError:
            folder = work
    return Result(deck, folder, out, elapsed, False, errors)


def run(decks: list[Deck], jobs: int | None = None, use_cache: bool = True, progress: bool = True) -> list[Result]:
    """Run decks in parallel; results in the order of `decks`. Raises SimError on the first failure."""
    jobs = jobs or default_jobs()
    total = len(decks)
    done = 0

    def job(deck: Deck) -> Result:
        nonlocal done
        res = _run_one(deck, use_cache)
        done += 1
        if progress:
            how = "cached" if res.cached else f"{res.elapsed_s:.1f} s"
            print(f"  [{done}/{total}] {deck.name}: {how}", file=sys.stderr, flush=True)
        return res

    if jobs == 1 or total == 1:
        return [job(d) for d in decks]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(job, decks))


def read_raw(path: Path):
    """Read an ngspice raw file (binary or ascii) with spicelib; returns spicelib's RawRead."""
    from spicelib import RawRead
    return RawRead(str(path), dialect="ngspice")
