"""Run ngspice decks in batch, in parallel across the cores, cached under build/sim by content.

A deck is plain text (netlist + .control script). Each job runs `ngspice -b deck.sp` in its own
folder build/sim/<sha256 of deck>/, so files a deck writes (wrdata) land beside it. A job whose
folder already holds an `ok` marker is not run again. A failed run (non-zero exit, ngspice error
text, a failed `meas`) raises SimError naming the deck's path and quoting ngspice.

Each run happens in a private folder of its own (`tempfile.mkdtemp` under build/sim) with the
project's environment (dicml.tools.tool_env: its own HOME, no .spiceinit) and is published into the
cache by one atomic rename of the finished folder. A rename onto a folder that exists fails, so of
two workers that ran the same deck the first to publish wins and the other uses the winner's
folder and deletes its own copy: nobody deletes a finished folder, and no one waits or retries.
No run is bounded by seconds (issue 17): ngspice ends a transient itself, or aborts it when the
step falls under its minimum.

We call the ngspice binary directly rather than through spicelib's SimRunner: we need a per-job
working folder, our own cache key and ngspice's error text verbatim; spicelib is used to read
binary raw files where a bench wants whole waveforms (dicml.runner.read_raw).
"""
from __future__ import annotations

import errno
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dicml import BUILD
from dicml.tools import check_deck, ngspice_cmd, tool_env

SIM_DIR = BUILD / "sim"
PUBLISH_TRIES = 3          # a leftover moved aside, then ours in: never more than a couple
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
    # Run in a private folder and publish it with one rename when done (module docstring).
    SIM_DIR.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{deck.key}.", dir=SIM_DIR))
    (work / "deck.sp").write_text(deck.text)
    check_deck(deck.text, f"{work / 'deck.sp'} ({deck.name})")
    start = time.monotonic()        # for the progress line only
    proc = subprocess.run(ngspice_cmd("deck.sp"), cwd=work, env=tool_env(work), capture_output=True, text=True)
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
    return Result(deck, publish(work, folder), out, elapsed, False, errors)


def publish(work: Path, folder: Path) -> Path:
    """Move a finished run folder `work` to its cache place `folder` with one rename and return
    where the result now is. If another worker published the same deck first, its folder stays,
    ours is deleted and its folder is returned. A folder without `ok` (a run killed before it
    finished, under an older layout) is not a result: it is moved aside, never deleted in place."""
    for _ in range(PUBLISH_TRIES):
        try:
            work.rename(folder)         # atomic; fails if folder exists and is not empty
            return folder
        except OSError as e:
            if e.errno not in (errno.ENOTEMPTY, errno.EEXIST):
                raise
        if (folder / "ok").exists():
            shutil.rmtree(work, ignore_errors=True)
            return folder
        # an unfinished leftover: rename it out of the way (atomic too), then try again
        try:
            folder.rename(Path(tempfile.mkdtemp(prefix=f"{folder.name}.stale.", dir=folder.parent)) / "old")
        except FileNotFoundError:
            pass                        # someone else moved it: try again
    raise SimError(f"{work}: could not publish to {folder} in {PUBLISH_TRIES} tries")


class Pool:
    """The one pool of ngspice workers of this process (issue 31). Every `run` call, from any thread
    (the benches of a check run side by side), submits its decks here, so DICML_JOBS workers stay
    busy across benches, topologies and views instead of idling at the end of each bench. It also
    keeps the run-wide progress: decks submitted and finished, ngspice seconds summed (the
    parallel efficiency is that sum over wall time × workers); times are shown, never judged."""

    def __init__(self, jobs: int):
        self.jobs = jobs
        self._executor = ThreadPoolExecutor(max_workers=jobs, thread_name_prefix="ngspice")
        self._lock = threading.Lock()
        self.submitted = self.finished = self.ran = 0
        self.busy_s = 0.0
        self.started = time.monotonic()

    def submit(self, deck: Deck, use_cache: bool, progress: bool):
        with self._lock:
            self.submitted += 1
        return self._executor.submit(self._job, deck, use_cache, progress)

    def _job(self, deck: Deck, use_cache: bool, progress: bool) -> Result:
        res = _run_one(deck, use_cache)
        with self._lock:
            self.finished += 1
            if not res.cached:
                self.ran += 1
                self.busy_s += res.elapsed_s
            k, n = self.finished, self.submitted
            left = self._estimate_left()
        if progress:
            how = "cached" if res.cached else f"{res.elapsed_s:.1f} s"
            print(f"  [{k}/{n}] {deck.name}: {how}{left}", file=sys.stderr, flush=True)
        return res

    def _estimate_left(self) -> str:
        """What remains of the decks submitted so far: mean ngspice time of a deck run so far ×
        decks left ÷ workers (a search that submits more raises N and the estimate)."""
        if not self.ran:
            return ""
        secs = self.busy_s / self.ran * (self.submitted - self.finished) / self.jobs
        return f"  (run: ~{secs / 60:.0f} min left)" if secs >= 60 else f"  (run: ~{secs:.0f} s left)"

    def close(self) -> None:
        """Wait for the submitted decks and stop the workers (a private pool, after its run)."""
        self._executor.shutdown(wait=True)

    def efficiency(self) -> tuple[float, float, float]:
        """(summed ngspice seconds, wall seconds since the pool started, busy ÷ (wall × workers))."""
        with self._lock:
            wall = time.monotonic() - self.started
            return self.busy_s, wall, (self.busy_s / (wall * self.jobs) if wall > 0 else 0.0)


_pool: Pool | None = None
_pool_lock = threading.Lock()


def pool() -> Pool:
    """This process's shared pool, with default_jobs() workers (created on first use)."""
    global _pool
    with _pool_lock:
        if _pool is None:
            _pool = Pool(default_jobs())
        return _pool


def run(decks: list[Deck], jobs: int | None = None, use_cache: bool = True, progress: bool = True) -> list[Result]:
    """Run decks in parallel; results in the order of `decks`. Raises SimError on the first failure
    (in the order of `decks`). Without `jobs` the decks go to the process's shared pool (`pool()`);
    with `jobs` (the benchmark's 1-core runs) to a private pool of that many workers."""
    private = jobs is not None and jobs != default_jobs()
    p = Pool(jobs) if private else pool()
    try:
        futures = [p.submit(d, use_cache, progress) for d in decks]
        return [f.result() for f in futures]
    finally:
        if private:
            p.close()


def read_raw(path: Path):
    """Read an ngspice raw file (binary or ascii) with spicelib; returns spicelib's RawRead."""
    from spicelib import RawRead
    return RawRead(str(path), dialect="ngspice")
