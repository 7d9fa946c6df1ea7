# ------------------------------------------------------------------------------
# test_tools.py     Missing tools and an unknown process kit
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from prelix import tools

ROOT = pathlib.Path(__file__).parent.parent


def _run(arguments, **environment):
    env = dict(os.environ, PYTHONPATH=str(ROOT), **environment)
    return subprocess.run([sys.executable, *arguments], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def test_missing_tool_raises():
    with pytest.raises(tools.ToolError, match="nokit-magic is not installed"):
        tools.require("nokit-magic")


def test_tool_check_fails_without_magic_and_signoff(tmp_path):
    result = _run(["-m", "prelix.tools"], PATH=str(tmp_path))
    assert result.returncode != 0
    assert "magic is not installed" in result.stderr


def test_step_fails_without_signoff(tmp_path):
    result = _run(["-m", "prelix.step", "signoff", "--", "signoff", "run", "x.toml"],
                  PATH=str(tmp_path))
    assert result.returncode != 0
    assert "signoff is not installed" in result.stderr


def test_unknown_kit_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(tools.ToolError, match="'nokit' is not supported"):
        tools.kit_root()


def test_kit_root_missing_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(tools.ToolError, match="no process kit"):
        tools.kit_root()


def test_picture_refuses_unknown_kit():
    result = _run(["-m", "prelix.stick.picture", "prelix__inv_1"], PDK="nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
