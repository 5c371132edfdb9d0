"""dicml: CML latches and their replica bias on SKY130, sized, simulated, laid out and verified."""
import functools
import os
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
# matplotlib runs in our own process: its config and font cache live under build/, never in HOME
# (issue 17; external tools get theirs from dicml.tools.tool_env)
os.environ["MPLCONFIGDIR"] = str(BUILD / "tools" / "matplotlib")

# pyplot keeps global state: the benches of a check run side by side in threads (issue 31), so one
# figure is drawn at a time
PLOT_LOCK = threading.RLock()


def one_plot_at_a_time(fn):
    @functools.wraps(fn)
    def wrapper(*args, **kwargs):
        with PLOT_LOCK:
            return fn(*args, **kwargs)
    return wrapper
