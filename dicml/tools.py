"""How the project runs its external tools (issue 17): with its own environment, never the user's.

Every tool run (ngspice, Magic, netgen, KLayout, xschem, iverilog) gets `tool_env(run_dir)`: HOME
and the XDG config/cache/data folders point into that run's own folder, so no `~/.spiceinit`,
`~/.xschem`, `~/.magicrc` or `~/.config` can change a figure, and nothing the tools write there
lands in the user's HOME. The kit is named explicitly (PDK_ROOT, PDK). Variables through which
ngspice would read other start-up files or change its output format are removed.

Every deck the project hands to ngspice carries `set num_threads=1` (dicml.benches.common.THREADS):
`check_deck` refuses one that does not, at the two places that start ngspice (dicml.runner for the
benches, `run_ngspice` here for the PEX operating point and the release test bench). ngspice also
runs with `-n` (no .spiceinit from the deck's folder or HOME).

No run is bounded by seconds: a tool either finishes or fails by itself (ngspice aborts a transient
whose step falls under its minimum), and the project's verdicts never depend on a clock.
"""
from __future__ import annotations

import contextlib
import fcntl
import functools
import os
import subprocess
import threading
from pathlib import Path

THREADS_LINE = "set num_threads=1"
# what of the caller's environment a tool must not see: start-up files and output formats
DROPPED = ("SPICE_SCRIPTS", "SPICE_ASCIIRAWFILE", "NGSPICE_INPUT_DIR", "SPICE_NO_DATASEG_CHECK",
           "XSCHEM_SHAREDIR_USER", "MAGIC_RC", "OMP_NUM_THREADS")


class ToolError(RuntimeError):
    pass


def tool_env(run_dir: Path | str, extra: dict[str, str] | None = None) -> dict[str, str]:
    """The environment of a tool run whose folder is run_dir: HOME = run_dir/.home (created, empty
    of anything the project did not put there), XDG folders under it, the kit named explicitly."""
    from dicml import pdk
    home = Path(run_dir).resolve() / ".home"
    for sub in ("", ".config", ".cache", ".local/share"):
        (home / sub).mkdir(parents=True, exist_ok=True)
    env = {k: v for k, v in os.environ.items() if k not in DROPPED}
    env.update(HOME=str(home), XDG_CONFIG_HOME=str(home / ".config"), XDG_CACHE_HOME=str(home / ".cache"),
               XDG_DATA_HOME=str(home / ".local/share"), MPLCONFIGDIR=str(home / ".config" / "matplotlib"),
               PDK_ROOT=str(pdk.pdk_root().parent), PDK=pdk.pdk_root().name, OMP_NUM_THREADS="1")
    env.update(extra or {})
    return env


def check_deck(text: str, where: str) -> None:
    """Refuse a deck without `set num_threads=1` in its control script."""
    if not any(line.strip().lower() == THREADS_LINE for line in text.splitlines()):
        raise ToolError(f"{where}: the deck has no '{THREADS_LINE}' line: every deck the project writes runs "
                        "ngspice on one thread (dicml.benches.common.THREADS)")


def ngspice_cmd(deck_name: str) -> list[str]:
    """ngspice in batch mode without any .spiceinit (the deck says everything itself)."""
    return ["ngspice", "-n", "-b", deck_name]


def run_ngspice(deck: Path) -> subprocess.CompletedProcess:
    """ngspice -n -b on a deck file, in the deck's folder (its own run folder), with the project's
    environment; stdout and stderr together in .stdout."""
    deck = Path(deck).resolve()
    check_deck(deck.read_text(), str(deck))
    try:
        return subprocess.run(ngspice_cmd(deck.name), cwd=str(deck.parent), env=tool_env(deck.parent),
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    except FileNotFoundError as e:
        raise ToolError(f"ngspice not found on PATH: {e}") from e


# --- one cell, one run at a time --------------------------------------------------------------
# Two make targets on different cells write different folders (build/gds/<cell>.*, build/drc/<cell>/,
# build/lvs/<cell>/, build/pex/<cell>/, build/faults/<name>/). Two runs on the same cell wait for each
# other on a lock file (build/locks/<kind>-<cell>.lock, flock): the second starts when the first has
# written its report. Re-entrant within a thread (a fault's check plants it under the same lock).
_held = threading.local()


@contextlib.contextmanager
def cell_lock(kind: str, cell: str):
    from dicml import BUILD
    name = f"{kind}-{cell}"
    held = _held.__dict__.setdefault("names", set())
    if name in held:
        yield
        return
    d = BUILD / "locks"
    d.mkdir(parents=True, exist_ok=True)
    with open(d / f"{name}.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        held.add(name)
        try:
            yield
        finally:
            held.discard(name)
            fcntl.flock(f, fcntl.LOCK_UN)


def locked(kind: str):
    """Decorate a verification step `fn(gds, top, ...)`: one run per (kind, top) at a time."""
    def deco(fn):
        @functools.wraps(fn)
        def wrapper(gds, top, *args, **kwargs):
            with cell_lock(kind, str(top)):
                return fn(gds, top, *args, **kwargs)
        return wrapper
    return deco
