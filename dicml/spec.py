"""The specification table (specs/*.yaml): load, validate, and hold measured values against it.

Validation names the file, the row/key and what was expected. Nothing falls back to a default.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from dicml import ROOT
from dicml.corners import Corner, CornerError, parse_corner

DEFAULT_SPEC = ROOT / "specs" / "dicml.yaml"

# Every row of the brief's table, with the unit its numbers are written in.
BRIEF_ROWS = {
    "supply_voltage": "V",
    "tail_current": "uA",
    "diff_swing": "mV",
    "toggle_2ghz": "errors",
    "clk_to_q_tt": "ps",
    "clk_to_q_ss": "ps",
    "offset_3sigma": "mV",
    "supply_current_ripple": "%",
    "line_rejection": "%",
    "bias_psrr": "dB",
    "area_latch": "um2",
    "area_bias": "um2",
}
# Rows the project added for the bias block (issue 4); they have no brief figure.
PROJECT_ROWS = {
    "bias_phase_margin": "deg",
    "bias_startup": "%",
    "tail_matching": "%",
    "swing_tracking": "mV",
    "iref_compliance": "V",
    "shift_register": "errors",
}
REQUIRED_KEYS = {"brief", "origin", "applies_to", "unit", "corners", "definition"}
OPTIONAL_KEYS = {"min", "max", "brief_min", "brief_max", "reason", "compare"}
# How a measured value is held against the limits: 'within' min..max (default), or
# 'lowest_working': the value is the lowest condition at which the block works, so it must lie
# at or below `min` (the supply row: the measured minimum supply must be ≤ the range's bottom).
COMPARE = ("within", "lowest_working")
# A limit of the brief is never eased (issue 26): our limit may only be stricter than the brief's,
# for a written reason (hand analysis, in numbers), and by this factor at most.
MAX_REVISION = 2.0
BLOCKS = {"latch", "bias"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    brief: str
    origin: str
    applies_to: tuple[str, ...]
    unit: str
    corners: tuple[Corner, ...]
    definition: str
    min: float | None = None
    max: float | None = None
    brief_min: float | None = None
    brief_max: float | None = None
    reason: str | None = None
    compare: str = "within"

    @property
    def revised(self) -> bool:
        return self.origin == "brief" and (self.min, self.max) != (self.brief_min, self.brief_max)

    def limit_text(self) -> str:
        return _limit_text(self.min, self.max, self.unit)

    def brief_text(self) -> str:
        if self.origin != "brief":
            return "(project row)"
        return _limit_text(self.brief_min, self.brief_max, self.unit)

    def check(self, value: float) -> tuple[bool, float]:
        """(passed, margin): margin is the distance to the nearest limit in the row's unit,
        negative when the limit is violated."""
        if self.compare == "lowest_working":
            margin = float(self.min - value)
            return bool(margin >= 0), margin
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        margin = float(min(margins))
        return bool(margin >= 0), margin


def looser(side: str, ours: float | None, theirs: float | None, compare: str = "within") -> bool:
    """Our limit on one side ('min' or 'max') lets through a value the brief's refuses: a max above
    the brief's, a min below it, or a side the brief sets and ours drops. Under 'lowest_working' the
    row is the brief's supply range itself: a higher min lets a latch that stops above the range's
    bottom through, a lower one claims a wider range than the brief's, so any other bound is looser."""
    if theirs is None:
        return False
    if ours is None:
        return True
    if compare == "lowest_working":
        return ours != theirs
    if side == "max":
        return ours > theirs
    return ours < theirs


def _side_text(side: str, value: float | None, unit: str) -> str:
    if value is None:
        return f"no {side}"
    return f"{side} {value:g} {unit}"


def _limit_text(lo, hi, unit) -> str:
    if lo is not None and hi is not None:
        return f"{lo:g}..{hi:g} {unit}"
    if lo is not None:
        return f"≥{lo:g} {unit}"
    if hi is not None:
        return f"≤{hi:g} {unit}"
    return "-"


@dataclass(frozen=True)
class Spec:
    path: Path
    title: str
    rows: dict[str, Row]

    def for_block(self, block: str) -> list[Row]:
        return [r for r in self.rows.values() if block in r.applies_to]


def _num(path, key, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{path}: rows.{key}.{field}: expected a number, got {value!r}")
    return float(value)


def load_spec(path: str | Path = DEFAULT_SPEC) -> Spec:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec file") from None
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(data, dict) or set(data) != {"title", "rows"}:
        raise SpecError(f"{path}: expected top-level keys 'title' and 'rows', got {sorted(data) if isinstance(data, dict) else type(data).__name__}")
    rows_in = data["rows"]
    if not isinstance(rows_in, dict):
        raise SpecError(f"{path}: 'rows' must be a mapping of row key -> row")
    known = {**BRIEF_ROWS, **PROJECT_ROWS}
    for key in rows_in:
        if key not in known:
            raise SpecError(f"{path}: rows.{key}: unknown row; expected one of {', '.join(known)}")
    for key in known:
        if key not in rows_in:
            raise SpecError(f"{path}: rows.{key}: missing row (every row of the brief's table and the bias rows must be present)")
    rows = {key: _row(path, key, rows_in[key], known[key]) for key in known}
    return Spec(path, str(data["title"]), rows)


def _row(path: Path, key: str, raw, unit: str) -> Row:
    if not isinstance(raw, dict):
        raise SpecError(f"{path}: rows.{key}: expected a mapping")
    for k in raw:
        if k not in REQUIRED_KEYS | OPTIONAL_KEYS:
            raise SpecError(f"{path}: rows.{key}.{k}: unknown key; expected {', '.join(sorted(REQUIRED_KEYS | OPTIONAL_KEYS))}")
    for k in sorted(REQUIRED_KEYS):
        if k not in raw:
            raise SpecError(f"{path}: rows.{key}.{k}: missing key")
    if raw["unit"] != unit:
        raise SpecError(f"{path}: rows.{key}.unit: expected {unit!r}, got {raw['unit']!r}")
    origin = raw["origin"]
    expected_origin = "brief" if key in BRIEF_ROWS else "project"
    if origin != expected_origin:
        raise SpecError(f"{path}: rows.{key}.origin: expected {expected_origin!r}, got {origin!r}")
    applies = raw["applies_to"]
    if not isinstance(applies, list) or not applies or not set(applies) <= BLOCKS:
        raise SpecError(f"{path}: rows.{key}.applies_to: expected a list from {sorted(BLOCKS)}, got {applies!r}")
    vals = {f: _num(path, key, f, raw[f]) if raw.get(f) is not None else None
            for f in ("min", "max", "brief_min", "brief_max")}
    if vals["min"] is None and vals["max"] is None:
        raise SpecError(f"{path}: rows.{key}: needs a limit: 'min' and/or 'max'")
    if vals["min"] is not None and vals["max"] is not None and vals["min"] > vals["max"]:
        raise SpecError(f"{path}: rows.{key}: min {vals['min']:g} is above max {vals['max']:g}")
    compare = raw.get("compare", "within")
    if compare not in COMPARE:
        raise SpecError(f"{path}: rows.{key}.compare: expected one of {', '.join(COMPARE)}, got {compare!r}")
    if compare == "lowest_working" and vals["min"] is None:
        raise SpecError(f"{path}: rows.{key}: compare 'lowest_working' needs 'min'")
    brief = raw["brief"]
    if origin == "brief":
        if not isinstance(brief, str) or not brief.strip():
            raise SpecError(f"{path}: rows.{key}.brief: expected the brief's figure verbatim")
        if vals["brief_min"] is None and vals["brief_max"] is None:
            raise SpecError(f"{path}: rows.{key}: needs the brief's limit as 'brief_min' and/or 'brief_max'")
        for side in ("min", "max"):
            ours, theirs = vals[side], vals[f"brief_{side}"]
            if ours == theirs:
                continue
            if looser(side, ours, theirs, compare):
                raise SpecError(f"{path}: rows.{key}.{side}: {_side_text(side, ours, unit)} is looser than the brief's "
                                f"{_side_text(side, theirs, unit)}: no limit of the brief's table is eased; keep the "
                                f"brief's figure and list what misses it in specs/unmet.yaml")
            # stricter, for a written reason: by a factor of 2 at most, and a zero limit stays zero
            if theirs is None or theirs == 0 or not 1 / MAX_REVISION <= ours / theirs <= MAX_REVISION:
                raise SpecError(f"{path}: rows.{key}.{side}: {ours} against the brief's {theirs} {unit}: a limit may be "
                                f"made stricter by a factor of {MAX_REVISION:g} at most (between {theirs / MAX_REVISION:g} and "
                                f"{MAX_REVISION * theirs:g} {unit})" if theirs else
                                f"{path}: rows.{key}.{side}: {ours} against the brief's {theirs} {unit}: a limit of the brief "
                                f"may not be added where the brief has none, nor moved off zero")
        revised = (vals["min"], vals["max"]) != (vals["brief_min"], vals["brief_max"])
        reason = raw.get("reason")
        if revised and not (isinstance(reason, str) and reason.strip()):
            raise SpecError(f"{path}: rows.{key}: limit {_limit_text(vals['min'], vals['max'], unit)} differs from the brief's "
                            f"{_limit_text(vals['brief_min'], vals['brief_max'], unit)}: a 'reason' (hand analysis, with numbers) is required")
    elif vals["brief_min"] is not None or vals["brief_max"] is not None:
        raise SpecError(f"{path}: rows.{key}: a project row has no brief_min/brief_max")
    corners_raw = raw["corners"]
    if not isinstance(corners_raw, list) or not corners_raw:
        raise SpecError(f"{path}: rows.{key}.corners: expected a non-empty list like [tt, ss:1.62:125]")
    try:
        corners = tuple(parse_corner(str(c), f"{path}: rows.{key}.corners") for c in corners_raw)
    except CornerError as e:
        raise SpecError(str(e)) from None
    return Row(key=key, brief=brief, origin=origin, applies_to=tuple(applies), unit=unit, corners=corners,
               definition=str(raw["definition"]).strip(), reason=raw.get("reason"), compare=compare, **vals)
