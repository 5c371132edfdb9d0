"""dicml: CML latches and their replica bias on SKY130, sized, simulated, laid out and verified."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
# matplotlib runs in our own process: its config and font cache live under build/, never in HOME
# (issue 17; external tools get theirs from dicml.tools.tool_env)
os.environ["MPLCONFIGDIR"] = str(BUILD / "tools" / "matplotlib")
