"""Process/supply/temperature corners: 'tt', 'ss:1.62:125', 'ff:1.98:-40'."""
from __future__ import annotations

from dataclasses import dataclass

from dicml import pdk

PROCESSES = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")
VDD_NOMINAL = 1.8
TEMP_NOMINAL_C = 27.0
# Plausible bounds: the core devices are 1.8 V devices; the kit models are characterised -40..125 °C.
VDD_RANGE = (0.3, 1.98 * 1.1)
TEMP_RANGE_C = (-55.0, 150.0)


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float = VDD_NOMINAL
    temp_c: float = TEMP_NOMINAL_C

    @property
    def name(self) -> str:
        return f"{self.process}_{self.vdd:g}V_{self.temp_c:g}C"

    def __str__(self) -> str:
        return f"{self.process}:{self.vdd:g}:{self.temp_c:g}"

    def lib_line(self, mismatch: bool = False) -> str:
        section = f"{self.process}_mm" if mismatch else self.process
        return f".lib {pdk.model_lib()} {section}"

    def with_vdd(self, vdd: float) -> "Corner":
        return Corner(self.process, vdd, self.temp_c)


def parse_corner(text: str, where: str = "corner list") -> Corner:
    parts = text.strip().split(":")
    if not parts[0] or len(parts) > 3:
        raise CornerError(f"{where}: {text!r} is not a corner; expected PROCESS[:VDD[:TEMP_C]], e.g. ss:1.62:125")
    process = parts[0].lower()
    if process not in PROCESSES:
        raise CornerError(f"{where}: unknown process {parts[0]!r} in {text!r}; expected one of {', '.join(PROCESSES)}")
    vdd, temp = VDD_NOMINAL, TEMP_NOMINAL_C
    try:
        if len(parts) > 1 and parts[1] != "":
            vdd = float(parts[1])
        if len(parts) > 2 and parts[2] != "":
            temp = float(parts[2])
    except ValueError:
        raise CornerError(f"{where}: {text!r}: supply and temperature must be numbers (V, °C)") from None
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise CornerError(f"{where}: {text!r}: supply {vdd} V out of range {VDD_RANGE[0]}..{VDD_RANGE[1]:.2f} V")
    if not TEMP_RANGE_C[0] <= temp <= TEMP_RANGE_C[1]:
        raise CornerError(f"{where}: {text!r}: temperature {temp} °C out of range {TEMP_RANGE_C[0]:g}..{TEMP_RANGE_C[1]:g} °C")
    return Corner(process, vdd, temp)


def parse_corners(text: str | list, where: str = "corner list") -> list[Corner]:
    items = text.split(",") if isinstance(text, str) else [str(t) for t in text]
    items = [i for i in (s.strip() for s in items) if i]
    if not items:
        raise CornerError(f"{where}: empty corner list")
    return [parse_corner(i, where) for i in items]


# The corner sets the checker uses: typical plus the two extremes the issues name.
TYPICAL = Corner("tt", 1.8, 27)
SLOW = Corner("ss", 1.62, 125)
FAST = Corner("ff", 1.98, -40)
CHECK_CORNERS = (TYPICAL, SLOW, FAST)
