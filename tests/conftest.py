"""What the tests need from the machine, in one place.

No test is passed over: a missing tool, kit or Python module FAILS the test that needs it, with a message
that names what is missing and how to get it.

    from conftest import needs, require_tool, require_pdk, require_module

    @needs("magic", "netgen")            # tools on PATH, and the kit (pdk=False: tools only)
    def test_x(): ...

    def test_y():
        require_tool("ngspice")          # the same, called inside a test
        require_pdk()

`needs` is the marker `pytest.mark.needs(*tools, pdk=True)`; it is checked when the test is called
(pytest_runtest_call), so a missing tool is a FAILED test, not an error of its set-up.
"""
from __future__ import annotations

import importlib
import shutil
from pathlib import Path

import pytest

from dicml import pdk as dicml_pdk

# how to get each tool the project runs
TOOL_HINTS = {
    "ngspice": "Debian package ngspice",
    "magic": "Debian package magic, or Magic VLSI from source",
    "netgen": "Debian package netgen-lvs, or netgen from source",
    "klayout": "Debian package klayout",
    "xschem": "Debian package xschem",
    "iverilog": "Debian package iverilog",
}
# Python modules -> the PyPI distribution that provides them (pyproject.toml's dependencies)
MODULE_DISTS = {"klayout": "klayout", "yaml": "PyYAML", "spicelib": "spicelib", "numpy": "numpy",
                "scipy": "scipy", "matplotlib": "matplotlib"}


def require_tool(name: str) -> str:
    """The path of `name` on PATH; fails the calling test when it is not there."""
    path = shutil.which(name)
    if path is None:
        hint = TOOL_HINTS.get(name, "it is not one of the project's tools: check the name")
        pytest.fail(f"{name} is not on PATH: install it ({hint}) or add it to PATH", pytrace=False)
    return path


def require_pdk() -> Path:
    """$PDK_ROOT/sky130A; fails the calling test with dicml.pdk's message when it is not there."""
    try:
        return dicml_pdk.pdk_root()
    except dicml_pdk.PdkError as e:
        msg = str(e)
    pytest.fail(msg, pytrace=False)     # outside `except`: the message once, not chained


def require_module(name: str):
    """import `name`; fails (a test, or the collection of a test file) when it cannot be imported."""
    try:
        return importlib.import_module(name)
    except ImportError as e:
        why = str(e)
    dist = MODULE_DISTS.get(name.split(".")[0], name.split(".")[0])
    pytest.fail(f"Python module {name} cannot be imported ({why}): run `make venv` in the "
                f"repository (it installs {dist} into .venv/) and run the tests with "
                f".venv/bin/python -m pytest", pytrace=False)


def needs(*tools: str, pdk: bool = True):
    """Marker: the test needs these tools on PATH (and, unless pdk=False, the kit)."""
    return pytest.mark.needs(*tools, pdk=pdk)


def pytest_configure(config):
    config.addinivalue_line("markers", "needs(*tools, pdk=True): tools on PATH and the sky130A kit "
                                       "the test needs; missing ones fail the test (tests/conftest.py)")


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_call(item):
    for mark in item.iter_markers("needs"):
        if mark.kwargs.get("pdk", True):
            require_pdk()
        for tool in mark.args:
            require_tool(tool)
