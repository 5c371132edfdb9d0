"""specs/unmet.yaml: the one list of figures not yet met.

Each entry names a block, a spec row, the view, the corners where the row is not met (or not
measured), the values measured there, the row's limit, a one-line engineering cause and the issue
that is to fix it. The checker holds the list true both ways against every run (`hold`): a judged
line that fails and is not listed fails the check, and a listed (block, row, view, corner) that a
run measured and found met fails it as stale. Entries the run did not measure are reported as not
held by it. No release is cut while the list holds an entry (`dicml unmet --require-empty`).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from dicml import ROOT
from dicml.corners import CornerError, parse_corner
from dicml.spec import Spec, load_spec

UNMET = ROOT / "specs" / "unmet.yaml"
VIEWS = ("schematic", "extracted", "layout")
KEYS = ("block", "row", "view", "corners", "measured", "limit", "why", "issue")
NOT_MEASURED = "not measured"


class UnmetError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    block: str
    row: str
    view: str
    corners: tuple[str, ...]
    measured: tuple[float | None, ...]     # None: not measured
    limit: str
    why: str
    issue: int

    def keys(self):
        return [(self.block, self.view, self.row, c) for c in self.corners]

    def text(self, unit: str = "") -> str:
        vals = ", ".join(f"{c} {NOT_MEASURED if v is None else format(v, '.5g') + (' ' + unit if unit else '')}"
                         for c, v in zip(self.corners, self.measured))
        return f"{self.block} {self.row} ({self.view}): {vals}; limit {self.limit}; {self.why} [issue {self.issue}]"


def _blocks() -> dict[str, str]:
    """block name -> the spec's block kind ('latch' or 'bias')."""
    from dicml.check import BIAS_BLOCK
    from dicml.circuits.registry import TOPOLOGIES
    return {**{t: "latch" for t in TOPOLOGIES}, BIAS_BLOCK: "bias"}


def load(path: str | Path | None = None, spec: Spec | None = None) -> list[Entry]:
    """Read and validate the list (default specs/unmet.yaml); every error names the file, the
    entry and the key."""
    path = Path(path) if path is not None else UNMET
    spec = spec or load_spec()
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise UnmetError(f"{path}: no such file (the list of unmet figures; an empty list is `unmet: []`)") from None
    except (yaml.YAMLError, UnicodeDecodeError) as e:
        raise UnmetError(f"{path}: not valid UTF-8 YAML: {e}") from None
    if not isinstance(data, dict) or set(data) != {"unmet"} or not isinstance(data["unmet"], list):
        raise UnmetError(f"{path}: expected one top-level key 'unmet' holding a list of entries (or [])")
    blocks = _blocks()
    entries, seen = [], {}
    for i, raw in enumerate(data["unmet"], 1):
        where = f"{path}: unmet entry {i}"
        if not isinstance(raw, dict):
            raise UnmetError(f"{where}: expected a mapping with keys {', '.join(KEYS)}")
        for k in raw:
            if k not in KEYS:
                raise UnmetError(f"{where}: unknown key {k!r}; expected {', '.join(KEYS)}")
        for k in KEYS:
            if k not in raw:
                raise UnmetError(f"{where}: missing key {k!r}")
        block, row, view = raw["block"], raw["row"], raw["view"]
        if block not in blocks:
            raise UnmetError(f"{where}: block {block!r}: expected one of {', '.join(blocks)}")
        if row not in spec.rows:
            raise UnmetError(f"{where}: row {row!r}: not a row of {spec.path}")
        if blocks[block] not in spec.rows[row].applies_to:
            raise UnmetError(f"{where}: row {row!r} does not apply to {block} (applies to {', '.join(spec.rows[row].applies_to)})")
        if view not in VIEWS:
            raise UnmetError(f"{where}: view {view!r}: expected one of {', '.join(VIEWS)}")
        corners_raw, measured_raw = raw["corners"], raw["measured"]
        if not isinstance(corners_raw, list) or not corners_raw:
            raise UnmetError(f"{where}: corners: expected a non-empty list like [tt:1.8:27, ss:1.62:125]")
        try:
            corners = tuple(str(parse_corner(str(c), f"{where}: corners")) for c in corners_raw)
        except CornerError as e:
            raise UnmetError(str(e)) from None
        if not isinstance(measured_raw, list) or len(measured_raw) != len(corners):
            raise UnmetError(f"{where}: measured: expected a list of {len(corners)} value(s), one per corner "
                             f"(a number in {spec.rows[row].unit}, or '{NOT_MEASURED}')")
        measured = []
        for v in measured_raw:
            if v == NOT_MEASURED:
                measured.append(None)
            elif isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v):
                measured.append(float(v))
            else:
                raise UnmetError(f"{where}: measured: {v!r} is neither a number nor '{NOT_MEASURED}'")
        limit = spec.rows[row].limit_text()
        if raw["limit"] != limit:
            raise UnmetError(f"{where}: limit {raw['limit']!r} is not the spec's limit of {row} ({limit!r}): "
                             f"the spec changed; measure again and rewrite the entry")
        why = raw["why"]
        if not isinstance(why, str) or not why.strip() or "\n" in why.strip() or why.strip().upper().startswith("TODO"):
            raise UnmetError(f"{where}: why: expected a one-line engineering cause")
        issue = raw["issue"]
        if isinstance(issue, bool) or not isinstance(issue, int) or issue <= 0:
            raise UnmetError(f"{where}: issue: expected the number of the issue that is to fix it, got {issue!r}")
        e = Entry(block, row, view, corners, tuple(measured), limit, why.strip(), issue)
        for k in e.keys():
            if k in seen:
                raise UnmetError(f"{where}: {block} {row} ({view}) at {k[3]} is listed already in entry {seen[k]}")
            seen[k] = i
        entries.append(e)
    return entries


def shown(path: Path) -> str:
    """The list's path as a person would type it (relative to the checkout when inside it)."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def format_list(entries: list[Entry], spec: Spec | None = None, path: Path | None = None) -> str:
    """The whole list, count first (by block), one line per entry."""
    spec = spec or load_spec()
    path = path if path is not None else UNMET
    by_block: dict[str, int] = {}
    for e in entries:
        by_block[e.block] = by_block.get(e.block, 0) + 1
    counts = ", ".join(f"{b} {n}" for b, n in by_block.items())
    head = f"UNMET: {len(entries)} entr{'y' if len(entries) == 1 else 'ies'} in {shown(path)}" + (f" ({counts})" if counts else "")
    return "\n".join([head] + [f"  {k}. {e.text(spec.rows[e.row].unit)}" for k, e in enumerate(entries, 1)])


@dataclass
class Holding:
    """The list held against one run's judged lines."""
    listed: list[dict] = field(default_factory=list)        # unmet, and listed
    unlisted: list[dict] = field(default_factory=list)      # unmet, not listed: a failure
    stale: list[tuple[dict, Entry]] = field(default_factory=list)   # met, yet listed: a failure
    not_held: list[Entry] = field(default_factory=list)     # entries this run did not measure at all
    met: int = 0

    @property
    def held(self) -> bool:
        return not self.unlisted and not self.stale


def key_of(line: dict) -> tuple[str, str, str, str]:
    return (line["block"], line["view"], line["row"], str(parse_corner(line["corner"])))


def hold(entries: list[Entry], lines: list[dict]) -> Holding:
    """Hold the list against judged lines (see check.is_judged): every failing line must be listed,
    and no listed (block, view, row, corner) may be met."""
    from dicml.check import is_judged
    index = {k: e for e in entries for k in e.keys()}
    h = Holding()
    measured = set()
    for l in lines:
        if not is_judged(l) or l["corner"] == "mc":
            continue
        k = key_of(l)
        measured.add(k)
        if not l["passed"]:
            (h.listed if k in index else h.unlisted).append(l)
        elif k in index:
            h.stale.append((l, index[k]))
        else:
            h.met += 1
    h.not_held = [e for e in entries if not any(k in measured for k in e.keys())]
    return h


def _value(l: dict) -> str:
    from dicml.check import has_value
    return f"{l['value']:.4g} {l.get('unit', '')}".strip() if has_value(l) else NOT_MEASURED


def format_holding(h: Holding, path: Path | None = None) -> str:
    path = path if path is not None else UNMET
    out = [f"unmet list {shown(path)} held against this run: {len(h.listed)} unmet and listed, "
           f"{len(h.unlisted)} unmet and NOT listed, {len(h.stale)} stale (met, yet listed), "
           f"{len(h.not_held)} entr{'y' if len(h.not_held) == 1 else 'ies'} not measured by this run"]
    out += [f"  NOT LISTED: {l['block']} {l['row']} ({l['view']}) at {l['corner']}: {_value(l)}, limit {l['limit']}"
            f"{' (' + l['why'] + ')' if l.get('why') else ''}" for l in h.unlisted]
    out += [f"  STALE: {l['block']} {l['row']} ({l['view']}) at {l['corner']}: {_value(l)} meets {l['limit']}, "
            f"yet listed under issue {e.issue}: drop the corner from the entry" for l, e in h.stale]
    return "\n".join(out)


def draft(unlisted: list[dict]) -> str:
    """YAML entries for unlisted failures, grouped by (block, row, view), for a person to complete
    (why and issue are left invalid on purpose: the loader refuses them until they are written)."""
    from dicml.check import has_value
    groups: dict[tuple, list[dict]] = {}
    for l in unlisted:
        groups.setdefault((l["block"], l["row"], l["view"]), []).append(l)
    out = ["unmet:"]
    for (block, row, view), ls in groups.items():
        vals = [round(float(l["value"]), 4) if has_value(l) else NOT_MEASURED
                for l in ls]
        out += [f"  - block: {block}", f"    row: {row}", f"    view: {view}",
                f"    corners: [{', '.join(str(parse_corner(l['corner'])) for l in ls)}]",
                f"    measured: [{', '.join(v if isinstance(v, str) else format(v, 'g') for v in vals)}]",
                f"    limit: \"{ls[0]['limit']}\"", "    why: \"TODO: the engineering cause, one line\"", "    issue: 0"]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="dicml unmet", description="print specs/unmet.yaml, the list of figures not yet met")
    ap.add_argument("--file", default=None, help="the list (default: specs/unmet.yaml)")
    ap.add_argument("--require-empty", action="store_true",
                    help="exit 1 naming every entry while the list is not empty (no release is cut then)")
    a = ap.parse_args(argv)
    entries = load(a.file)
    print(format_list(entries, path=Path(a.file) if a.file else None))
    if a.require_empty and entries:
        print(f"UNMET LIST NOT EMPTY: {len(entries)} entr{'y' if len(entries) == 1 else 'ies'} in {shown(a.file or UNMET)}; "
              "no release is cut while the list holds a row (build the views for review with `make review-views`)")
        return 1
    return 0
