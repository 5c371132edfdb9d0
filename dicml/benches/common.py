"""What every bench shares: the deck frame around a block's netlist and its control script.

A bench = an ngspice control-script template + a Python measure function. The block under test
arrives as SPICE subcircuit text (schematic from dicml.circuits, or the extracted netlist from
build/pex), so the same bench runs on both views unchanged.
"""
from __future__ import annotations

import re

from dicml.corners import Corner

_M_RE = re.compile(r"\s+m=(\d+)\b", re.IGNORECASE)


def expand_multipliers(text: str) -> str:
    """Write every `X... m=K` device as K separate instances (X..._1 .. X..._K, no m)."""
    out = []
    for line in text.splitlines():
        m = _M_RE.search(line) if line[:1] in "Xx" else None
        k = int(m.group(1)) if m else 1
        if k <= 1:
            out.append(_M_RE.sub("", line) if m else line)
            continue
        name, rest = line.split(None, 1)
        rest = _M_RE.sub("", rest)
        out += [f"{name}_{i} {rest}" for i in range(1, k + 1)]
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


# Conservative transient options for CML: tight enough for ps-level delays, without gmin games.
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6"
# One thread per ngspice. This ngspice is built with OpenMP and runs the device evaluation of each
# deck on `num_threads` threads (default 2; OMP_NUM_THREADS is overridden by it), whose waiting
# threads spin. With a deck per core that oversubscribes the machine: 8 inverter-chain decks at
# once on 8 cores took 6.7 to 127 s against 2.9 s for one alone; with this line 3.3 to 4.0 s
# (docs/notes.md). The runner gets its parallelism from running decks side by side instead.
THREADS = "set num_threads=1"


def deck(title: str, corner: Corner, subckts: str, body: str, control: str,
         mismatch: bool = False, options: str = OPTIONS) -> str:
    """Assemble a deck. `body` instantiates the block and the ideal bench stimulus and supply;
    `control` is the .control script (without .control/.endc).

    With `mismatch`, devices written with m=K become K instances: the kit's mismatch model draws one
    sample per instance and does not scale it with m (docs/notes.md), while the layout draws K
    devices with K independent draws."""
    if mismatch:
        subckts = expand_multipliers(subckts)
        body = expand_multipliers(body)
    return "\n".join([
        f"* {title} @ {corner}",
        corner.lib_line(mismatch),
        f".temp {corner.temp_c:g}",
        options,
        subckts.strip(),
        body.strip(),
        ".control",
        THREADS,
        control.strip(),
        ".endc",
        ".end",
        "",
    ])


from dataclasses import dataclass
from pathlib import Path

from dicml import BUILD

VIEWS = ("schematic", "extracted")


@dataclass(frozen=True)
class Measurement:
    """One measured figure, in the unit of its spec row."""
    row: str            # spec row key, e.g. 'clk_to_q_tt'
    block: str          # topology or cell name
    corner: str         # str(Corner), or 'mc' for a Monte Carlo summary
    value: float
    view: str = "schematic"
    note: str = ""      # how it was measured / bias used, one short phrase


def block_netlist(circuit, view: str = "schematic") -> str:
    """Subcircuit text of a block in the given view. The extracted view is the Magic R-C netlist
    built by `make pex TOP=<cell>`; it has the same subckt name and port order."""
    if view == "schematic":
        return circuit.spice()
    if view == "extracted":
        path = BUILD / "pex" / circuit.name / f"{circuit.name}.pex.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path}: no extracted netlist for {circuit.name}; run `make pex TOP={circuit.name}` first")
        return path.read_text()
    raise ValueError(f"view {view!r}: expected one of {VIEWS}")
