"""Where the SKY130 kit lives and the few kit names the project uses."""
import os
from pathlib import Path


class PdkError(RuntimeError):
    pass


DEFAULT_ROOT = "/opt/pdk"     # where the kit is on this project's machines (the Makefile's default)
FIX = (f"set PDK_ROOT to the folder holding sky130A (default {DEFAULT_ROOT}), "
       f"e.g. `export PDK_ROOT={DEFAULT_ROOT}`")


def pdk_root() -> Path:
    """$PDK_ROOT/sky130A; PdkError says what is wrong and how to set it right."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError(f"PDK_ROOT is not set: {FIX}")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise PdkError(f"PDK_ROOT={root} has no sky130A folder: {FIX}")
    return path


def model_lib() -> Path:
    """The combined ngspice model library (loads several times faster than libs.tech/ngspice)."""
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def stdcell_spice() -> Path:
    return pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def netgen_setup() -> Path:
    return pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def klayout_drc_deck() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


# Kit device names, one place.
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"   # under LVTN; threshold about 0.2 V below NFET
PFET = "sky130_fd_pr__pfet_01v8"
RES_HIGH_PO = "sky130_fd_pr__res_high_po"
# Smallest drawn finger width and length the kit's nfet_01v8/pfet_01v8 model bins cover (µm): a
# 0.37 µm finger stops ngspice with "could not find a valid modelname" (difftap.2 draws 0.42 too).
MOS_MIN_W_UM = 0.42
MOS_MIN_L_UM = 0.15
# res_high_po comes in fixed widths (µm); Magic names an extracted resistor by its width.
RES_HIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)


def res_model_name(w_um: float) -> str:
    for w in RES_HIGH_PO_WIDTHS_UM:
        if abs(w - w_um) < 1e-6:
            return f"{RES_HIGH_PO}_{str(w).replace('.', 'p')}"
    raise ValueError(f"res_high_po width {w_um} µm is not one of {RES_HIGH_PO_WIDTHS_UM}")
