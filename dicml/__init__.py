"""dicml: CML latches and their replica bias on SKY130, sized, simulated, laid out and verified."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
