"""specs/unmet.yaml: the one list of what is not yet met, and of what is not yet built.

Two kinds of entry, told apart by `status`:
- `unmet`: a figure of a built block that misses its spec row. It names the block, the row, the
  view, the corners where the row is not met (or not measured), the values measured there, the
  row's limit, a one-line engineering cause and the issue that is to fix it. It may carry
  `attempts` (what was changed, the figure it gave, the commit) and a `bound`: the analysis, in
  numbers, that shows the limit cannot be met, naming the function of dicml/hand.py that computes
  it, and the best figure reached. A bound needs at least three attempts behind it; an entry with
  a bound is *out of reach*.
- `not built`: a part of the brief that does not exist yet (a block's circuit, its layout, its
  extracted figures, a bench, a report column), what it is, and the issue that is to build it.

The checker holds the list true both ways against every run (`hold`): a judged line that fails and
is not listed fails the check; a listed (block, row, view, corner) that a run measured and found
met fails it as stale, and so does a not-built entry whose part now exists. A release is cut only
when every entry left is out of reach (`blocking`, `dicml unmet --release-gate`).
"""
from __future__ import annotations

import importlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from dicml import ROOT
from dicml.corners import CornerError, parse_corner
from dicml.spec import Spec, load_spec

UNMET = ROOT / "specs" / "unmet.yaml"
VIEWS = ("schematic", "extracted", "layout")
STATUS_UNMET, NOT_BUILT = "unmet", "not built"
STATUSES = (STATUS_UNMET, NOT_BUILT)
KEYS = ("status", "block", "row", "view", "corners", "measured", "limit", "why", "issue")
OPTIONAL_KEYS = ("attempts", "bound")
NOT_BUILT_KEYS = ("status", "block", "part", "what", "issue")
# the parts of the brief an entry can be missing: a block's circuit (netlist, benches, rows), its
# layout (DRC/LVS), its extracted figures; a bench; a column of the report. bench and column name it.
PARTS = ("circuit", "layout", "extracted", "bench", "column")
NAMED_PARTS = ("bench", "column")
ATTEMPT_KEYS = ("change", "figure", "commit")
BOUND_KEYS = ("analysis", "function", "best")
MIN_ATTEMPTS = 3        # a bound stands only on this many recorded attempts
NOT_MEASURED = "not measured"
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")
BLOCK_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class UnmetError(ValueError):
    pass


@dataclass(frozen=True)
class Attempt:
    change: str
    figure: float | None        # None: the attempt measured nothing (e.g. no working point)
    commit: str


@dataclass(frozen=True)
class Bound:
    analysis: str
    function: str               # a function of dicml/hand.py that computes the bound
    best: float                 # the best figure reached, in the row's unit


@dataclass(frozen=True)
class Entry:
    """A figure of a built block not yet met."""
    block: str
    row: str
    view: str
    corners: tuple[str, ...]
    measured: tuple[float | None, ...]     # None: not measured
    limit: str
    why: str
    issue: int
    attempts: tuple[Attempt, ...] = ()
    bound: Bound | None = None
    status: str = STATUS_UNMET

    def keys(self):
        return [(self.block, self.view, self.row, c) for c in self.corners]

    @property
    def out_of_reach(self) -> bool:
        return self.bound is not None

    def best(self, spec: Spec) -> float | None:
        """The best figure reached: the bound's, else the measured value or attempt's figure with
        the largest margin to the row's limit (None when nothing was measured)."""
        if self.bound is not None:
            return self.bound.best
        vals = [v for v in self.measured if v is not None] + [a.figure for a in self.attempts if a.figure is not None]
        row = spec.rows[self.row]
        return max(vals, key=lambda v: row.check(v)[1]) if vals else None

    def text(self, unit: str = "") -> str:
        vals = ", ".join(f"{c} {NOT_MEASURED if v is None else format(v, '.5g') + (' ' + unit if unit else '')}"
                         for c, v in zip(self.corners, self.measured))
        return f"{self.block} {self.row} ({self.view}): {vals}; limit {self.limit}; {self.why} [issue {self.issue}]"

    def line(self, spec: Spec) -> str:
        unit = spec.rows[self.row].unit
        best = self.best(spec)
        n = len(self.attempts)
        return (f"{self.text(unit)}; best {NOT_MEASURED if best is None else format(best, '.5g') + ' ' + unit}; "
                f"{n} attempt{'' if n == 1 else 's'}; "
                + (f"bound stands ({self.bound.function}: {self.bound.analysis})" if self.bound else "no bound"))


@dataclass(frozen=True)
class NotBuilt:
    """A part of the brief that does not exist yet."""
    block: str
    part: str
    what: str
    issue: int
    name: str = ""              # the bench's or column's name (parts 'bench', 'column')
    status: str = NOT_BUILT

    def label(self) -> str:
        return f"{self.block} {self.part}" + (f" {self.name}" if self.name else "")

    def text(self, unit: str = "") -> str:
        return f"{self.label()}: {self.what} [issue {self.issue}]"

    def line(self, spec: Spec) -> str:
        return self.text()


def _blocks() -> dict[str, str]:
    """block name -> the spec's block kind ('latch' or 'bias')."""
    from dicml.check import BIAS_BLOCK
    from dicml.circuits.registry import TOPOLOGIES
    return {**{t: "latch" for t in TOPOLOGIES}, BIAS_BLOCK: "bias"}


def built(part: str, block: str, name: str = "") -> bool:
    """Does the tree now hold this part? circuit: dicml builds the block's netlist (a checked block,
    or a cell `make gds` draws); layout: `make gds` draws it; extracted: the extracted check
    extracts it and measures with it (check.extracted_cells); bench: `dicml check` has a bench of
    that name; column: the report has that column."""
    from dicml import check
    if part == "bench":
        return name in check.all_bench_names()
    if part == "column":
        from dicml.report import COLUMNS
        return name in COLUMNS
    from dicml.layout.cells import known_circuits
    makers = known_circuits()
    drawn = block in makers or block in {m().name for m in makers.values()}
    if part == "circuit":
        return drawn or block in _blocks()
    if part == "layout":
        return drawn
    if part == "extracted":
        return drawn and block in check.extracted_cells()
    raise ValueError(f"unknown part {part!r}; expected one of {', '.join(PARTS)}")


def _one_line(where: str, key: str, value, what: str) -> str:
    if not isinstance(value, str) or not value.strip() or "\n" in value.strip() or value.strip().upper().startswith("TODO"):
        raise UnmetError(f"{where}: {key}: expected {what}")
    return value.strip()


def _issue(where: str, raw: dict) -> int:
    issue = raw["issue"]
    if isinstance(issue, bool) or not isinstance(issue, int) or issue <= 0:
        raise UnmetError(f"{where}: issue: expected the number of the issue that is to fix it, got {issue!r}")
    return issue


def _figure(where: str, v, unit: str) -> float | None:
    if v == NOT_MEASURED:
        return None
    if isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v):
        return float(v)
    raise UnmetError(f"{where}: {v!r} is neither a number (in {unit}) nor '{NOT_MEASURED}'")


def _attempts(where: str, raw, unit: str) -> tuple[Attempt, ...]:
    if raw is None:
        return ()
    if not isinstance(raw, list):
        raise UnmetError(f"{where}: attempts: expected a list of {{{', '.join(ATTEMPT_KEYS)}}}")
    out = []
    for k, a in enumerate(raw, 1):
        at = f"{where}: attempts[{k}]"
        if not isinstance(a, dict) or set(a) != set(ATTEMPT_KEYS):
            got = sorted(a) if isinstance(a, dict) else type(a).__name__
            raise UnmetError(f"{at}: expected exactly the keys {', '.join(ATTEMPT_KEYS)}, got {got}")
        change = _one_line(at, "change", a["change"], "what was changed, one line")
        figure = _figure(f"{at}: figure", a["figure"], unit)
        commit = str(a["commit"])
        if not COMMIT.match(commit):
            raise UnmetError(f"{at}: commit: expected the commit's hash (7 to 40 lower-case hex digits), got {a['commit']!r}")
        out.append(Attempt(change, figure, commit))
    return tuple(out)


def _bound(where: str, raw, unit: str, attempts: tuple[Attempt, ...]) -> Bound | None:
    if raw is None:
        return None
    if not isinstance(raw, dict) or set(raw) != set(BOUND_KEYS):
        got = sorted(raw) if isinstance(raw, dict) else type(raw).__name__
        raise UnmetError(f"{where}: bound: expected exactly the keys {', '.join(BOUND_KEYS)}, got {got}")
    if len(attempts) < MIN_ATTEMPTS:
        raise UnmetError(f"{where}: bound: a bound stands only on {MIN_ATTEMPTS} recorded attempts; "
                         f"the entry has {len(attempts)}")
    analysis = _one_line(f"{where}: bound", "analysis", raw["analysis"], "the analysis in numbers, one line")
    if not re.search(r"\d", analysis):
        raise UnmetError(f"{where}: bound: analysis: expected the analysis in numbers, got no number")
    fn = raw["function"]
    hand = importlib.import_module("dicml.hand")
    if not isinstance(fn, str) or not callable(getattr(hand, fn, None)):
        raise UnmetError(f"{where}: bound: function: {fn!r} is not a function of dicml/hand.py "
                         "(the hand analysis that computes the bound)")
    best = _figure(f"{where}: bound: best", raw["best"], unit)
    if best is None:
        raise UnmetError(f"{where}: bound: best: expected the best figure reached, a number in {unit}")
    return Bound(analysis, fn, best)


def _keys(where: str, raw: dict, required: tuple, optional: tuple = ()) -> None:
    """Refuse a key the entry's status does not know, and a missing required one."""
    for k in raw:
        if k not in required + optional:
            raise UnmetError(f"{where}: unknown key {k!r} for a '{raw['status']}' entry; "
                             f"expected {', '.join(required + optional)}")
    for k in required:
        if k not in raw:
            raise UnmetError(f"{where}: missing key {k!r}")


def _not_built(where: str, raw: dict, seen: dict, i: int) -> NotBuilt:
    _keys(where, raw, NOT_BUILT_KEYS + (("name",) if raw.get("part") in NAMED_PARTS else ()))
    block, part = raw["block"], raw["part"]
    if not isinstance(block, str) or not BLOCK_NAME.match(block):
        raise UnmetError(f"{where}: block {block!r}: expected a cell or topology name (lower case, digits, _)")
    if part not in PARTS:
        raise UnmetError(f"{where}: part {part!r}: expected one of {', '.join(PARTS)}")
    name = str(raw.get("name", ""))
    if part in NAMED_PARTS and not BLOCK_NAME.match(name):
        raise UnmetError(f"{where}: name {raw.get('name')!r}: expected the {part}'s name (lower case, digits, _)")
    what = _one_line(where, "what", raw["what"], "what the part is, one line")
    e = NotBuilt(block, part, what, _issue(where, raw), name)
    if e.label() in seen:
        raise UnmetError(f"{where}: {e.label()} is listed already in entry {seen[e.label()]}")
    seen[e.label()] = i
    return e


def load(path: str | Path | None = None, spec: Spec | None = None) -> list[Entry | NotBuilt]:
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
    entries, seen, seen_parts = [], {}, {}
    for i, raw in enumerate(data["unmet"], 1):
        where = f"{path}: unmet entry {i}"
        if not isinstance(raw, dict):
            raise UnmetError(f"{where}: expected a mapping with keys {', '.join(KEYS)}")
        if raw.get("status") not in STATUSES:
            raise UnmetError(f"{where}: status {raw.get('status')!r}: expected one of "
                             f"{', '.join(repr(s) for s in STATUSES)}")
        if raw["status"] == NOT_BUILT:
            entries.append(_not_built(where, raw, seen_parts, i))
            continue
        _keys(where, raw, KEYS, OPTIONAL_KEYS)
        block, row, view = raw["block"], raw["row"], raw["view"]
        if block not in blocks:
            raise UnmetError(f"{where}: block {block!r}: expected one of {', '.join(blocks)} "
                             f"(a block not yet built is a '{NOT_BUILT}' entry)")
        if row not in spec.rows:
            raise UnmetError(f"{where}: row {row!r}: not a row of {spec.path}")
        if blocks[block] not in spec.rows[row].applies_to:
            raise UnmetError(f"{where}: row {row!r} does not apply to {block} (applies to {', '.join(spec.rows[row].applies_to)})")
        if view not in VIEWS:
            raise UnmetError(f"{where}: view {view!r}: expected one of {', '.join(VIEWS)}")
        unit = spec.rows[row].unit
        corners_raw, measured_raw = raw["corners"], raw["measured"]
        if not isinstance(corners_raw, list) or not corners_raw:
            raise UnmetError(f"{where}: corners: expected a non-empty list like [tt:1.8:27, ss:1.62:125]")
        try:
            corners = tuple(str(parse_corner(str(c), f"{where}: corners")) for c in corners_raw)
        except CornerError as e:
            raise UnmetError(str(e)) from None
        if not isinstance(measured_raw, list) or len(measured_raw) != len(corners):
            raise UnmetError(f"{where}: measured: expected a list of {len(corners)} value(s), one per corner "
                             f"(a number in {unit}, or '{NOT_MEASURED}')")
        measured = [_figure(f"{where}: measured", v, unit) for v in measured_raw]
        limit = spec.rows[row].limit_text()
        if raw["limit"] != limit:
            raise UnmetError(f"{where}: limit {raw['limit']!r} is not the spec's limit of {row} ({limit!r}): "
                             f"the spec changed; measure again and rewrite the entry")
        why = _one_line(where, "why", raw["why"], "a one-line engineering cause")
        attempts = _attempts(where, raw.get("attempts"), unit)
        e = Entry(block, row, view, corners, tuple(measured), limit, why, _issue(where, raw), attempts,
                  _bound(where, raw.get("bound"), unit, attempts))
        for k in e.keys():
            if k in seen:
                raise UnmetError(f"{where}: {block} {row} ({view}) at {k[3]} is listed already in entry {seen[k]}")
            seen[k] = i
        entries.append(e)
    return entries


def figures(entries) -> list[Entry]:
    return [e for e in entries if isinstance(e, Entry)]


def groups(entries) -> dict[str, list]:
    """The list in its three groups: not built; unmet (no bound); out of reach (a bound stands)."""
    return {"not built": [e for e in entries if isinstance(e, NotBuilt)],
            "unmet": [e for e in figures(entries) if not e.out_of_reach],
            "out of reach": [e for e in figures(entries) if e.out_of_reach]}


def blocking(entries) -> list:
    """The entries that keep a release from being cut: every one but those out of reach."""
    g = groups(entries)
    return g["not built"] + g["unmet"]


def shown(path: Path) -> str:
    """The list's path as a person would type it (relative to the checkout when inside it)."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


GROUP_TITLES = {"not built": "NOT BUILT", "unmet": "UNMET", "out of reach": "OUT OF REACH (bound stands)"}


def _by_block(entries) -> str:
    by_block: dict[str, int] = {}
    for e in entries:
        by_block[e.block] = by_block.get(e.block, 0) + 1
    return ", ".join(f"{b} {n}" for b, n in by_block.items())


def format_list(entries: list, spec: Spec | None = None, path: Path | None = None) -> str:
    """The whole list in its three groups (not built, unmet, out of reach), counts first (per group
    and per block), one line per entry numbered as in the file: a figure's line ends with its best
    figure, the number of attempts and whether a bound stands."""
    spec = spec or load_spec()
    path = path if path is not None else UNMET
    g = groups(entries)
    number = {id(e): k for k, e in enumerate(entries, 1)}
    out = [f"UNMET LIST {shown(path)}: {len(entries)} entr{'y' if len(entries) == 1 else 'ies'}: "
           + ", ".join(f"{len(es)} {name}" for name, es in g.items())]
    for name, es in g.items():
        counts = _by_block(es)
        out.append(f"{GROUP_TITLES[name]}: {len(es)}" + (f" ({counts})" if counts else ""))
        out += [f"  {number[id(e)]}. {e.line(spec)}" for e in es]
    return "\n".join(out)


@dataclass
class Holding:
    """The list held against one run's judged lines."""
    listed: list[dict] = field(default_factory=list)        # unmet, and listed
    unlisted: list[dict] = field(default_factory=list)      # unmet, not listed: a failure
    stale: list[tuple[dict, Entry]] = field(default_factory=list)   # met, yet listed: a failure
    built: list[NotBuilt] = field(default_factory=list)     # listed as not built, yet built: a failure
    not_held: list[Entry] = field(default_factory=list)     # entries this run did not measure at all
    met: int = 0

    @property
    def held(self) -> bool:
        return not self.unlisted and not self.stale and not self.built


def key_of(line: dict) -> tuple[str, str, str, str]:
    return (line["block"], line["view"], line["row"], str(parse_corner(line["corner"])))


def hold(entries: list, lines: list[dict]) -> Holding:
    """Hold the list against judged lines (see check.is_judged): every failing line must be listed,
    no listed (block, view, row, corner) may be met, and no part listed as not built may exist."""
    from dicml.check import is_judged
    h = Holding(built=[e for e in entries if isinstance(e, NotBuilt) and built(e.part, e.block, e.name)])
    entries = figures(entries)
    index = {k: e for e in entries for k in e.keys()}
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
           f"{len(h.built)} stale (built, yet listed as not built), "
           f"{len(h.not_held)} entr{'y' if len(h.not_held) == 1 else 'ies'} not measured by this run"]
    out += [f"  NOT LISTED: {l['block']} {l['row']} ({l['view']}) at {l['corner']}: {_value(l)}, limit {l['limit']}"
            f"{' (' + l['why'] + ')' if l.get('why') else ''}" for l in h.unlisted]
    out += [f"  STALE: {l['block']} {l['row']} ({l['view']}) at {l['corner']}: {_value(l)} meets {l['limit']}, "
            f"yet listed under issue {e.issue}: drop the corner from the entry" for l, e in h.stale]
    out += [f"  STALE: {e.label()} exists, yet is listed as not built under issue {e.issue}: drop the entry "
            f"and list what of it is not met" for e in h.built]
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
        out += [f"  - status: {STATUS_UNMET}", f"    block: {block}", f"    row: {row}", f"    view: {view}",
                f"    corners: [{', '.join(str(parse_corner(l['corner'])) for l in ls)}]",
                f"    measured: [{', '.join(v if isinstance(v, str) else format(v, 'g') for v in vals)}]",
                f"    limit: \"{ls[0]['limit']}\"", "    why: \"TODO: the engineering cause, one line\"", "    issue: 0"]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="dicml unmet", description="print specs/unmet.yaml, the list of what is not "
                                 "yet met or not yet built, in three groups")
    ap.add_argument("--file", default=None, help="the list (default: specs/unmet.yaml)")
    ap.add_argument("--release-gate", action="store_true",
                    help="exit 1 naming every entry that keeps a release from being cut: every one not built, and "
                         f"every unmet figure without a bound on {MIN_ATTEMPTS} attempts")
    a = ap.parse_args(argv)
    path = Path(a.file) if a.file else UNMET
    entries = load(path)
    print(format_list(entries, path=path))
    if a.release_gate:
        stop = blocking(entries)
        if stop:
            print(f"RELEASE GATE FAIL: {len(stop)} entr{'y' if len(stop) == 1 else 'ies'} of {shown(path)} "
                  f"keep{'s' if len(stop) == 1 else ''} a release from being cut (only an entry out of reach, "
                  f"a bound on {MIN_ATTEMPTS} attempts, may stand at a release): "
                  + "; ".join(f"{e.block} {e.part if isinstance(e, NotBuilt) else e.row} "
                              f"({NOT_BUILT if isinstance(e, NotBuilt) else e.view + ', no bound'})" for e in stop))
            return 1
        print(f"RELEASE GATE PASS: every entry left in {shown(path)} is out of reach ({len(entries)})")
    return 0
