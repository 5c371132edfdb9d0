"""A missing kit or tool fails the test that needs it, with a message that says how to fix it
(tests/conftest.py); nothing is passed over. `nokit` is a made-up kit folder."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import require_pdk, require_tool

from dicml import pdk

TESTS = Path(__file__).resolve().parent


@pytest.fixture
def nokit(tmp_path, monkeypatch):
    root = tmp_path / "nokit"
    root.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_pdk_root_names_the_folder_and_the_kit(nokit):
    with pytest.raises(pdk.PdkError) as e:
        pdk.pdk_root()
    msg = str(e.value)
    assert str(nokit) in msg and "nokit" in msg and "sky130A" in msg
    assert "set PDK_ROOT to the folder holding sky130A (default /opt/pdk)" in msg


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT is not set: set PDK_ROOT to the folder holding sky130A"):
        pdk.pdk_root()


def test_require_pdk_fails_with_that_message(nokit):
    with pytest.raises(pytest.fail.Exception) as e:
        require_pdk()
    assert "nokit" in str(e.value) and "has no sky130A folder" in str(e.value)


def test_require_tool_names_the_missing_tool():
    with pytest.raises(pytest.fail.Exception, match="dicml-no-such-tool is not on PATH"):
        require_tool("dicml-no-such-tool")
    assert require_tool("python3") == shutil.which("python3")


TINY = '''
import pytest
from conftest import needs, require_pdk

def test_calls_require_pdk():
    require_pdk()

@needs("klayout")
def test_marked_needs_klayout():
    pass

@needs("dicml-no-such-tool", pdk=False)
def test_marked_needs_a_missing_tool():
    pass
'''


def test_a_run_without_the_kit_fails_every_test_that_needs_it(tmp_path):
    """pytest in a subprocess with PDK_ROOT=<tmp>/nokit, this conftest beside three tiny tests:
    all three FAIL (the closing line counts nothing else: no error of a set-up, nothing passed over),
    each with its message."""
    (tmp_path / "nokit").mkdir()
    shutil.copy(TESTS / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_tiny.py").write_text(TINY)
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider", "test_tiny.py"],
                       capture_output=True, text=True, cwd=tmp_path, env=env)
    out = p.stdout + p.stderr
    assert p.returncode == 1, out
    assert re.fullmatch(r"3 failed in [\d.]+s", out.strip().splitlines()[-1]), out
    # the message once per kit test at least (pytest repeats it in its summary, in full when CI is set)
    assert out.count("has no sky130A folder: set PDK_ROOT to the folder holding sky130A") >= 2, out
    assert "FAILED test_tiny.py::test_calls_require_pdk" in out
    assert "FAILED test_tiny.py::test_marked_needs_klayout" in out
    assert "dicml-no-such-tool is not on PATH" in out


def test_require_module_names_the_module_and_the_fix():
    from conftest import require_module
    with pytest.raises(pytest.fail.Exception, match=r"Python module dicml_no_such_module cannot be imported .*make venv"):
        require_module("dicml_no_such_module")
    assert require_module("klayout.db").Layout


def test_no_test_is_written_to_be_passed_over():
    """No test in tests/ is written to be passed over (a missing tool fails instead). The markers
    are spelt from pieces here, so this file does not hold the words it looks for."""
    verbs = ["sk" + "ip", "sk" + "ip" + "if", "import" + "or" + "sk" + "ip", "x" + "fail"]
    words = [f"pytest.{v}(" for v in verbs] + [f"mark.{v}" for v in verbs]
    found = [f"{p.name}:{i}" for p in sorted(TESTS.glob("*.py")) if p.name != Path(__file__).name
             for i, text in enumerate(p.read_text().splitlines(), 1) if any(w in text for w in words)]
    assert not found, f"tests written to be passed over: {found}"
