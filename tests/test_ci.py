import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["ngspice", "magic", "netgen", "klayout", "signoff", "iverilog", "vvp"]


def stub(folder, name, body):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def project(tmp_path):
    """A copy of .ci/run and the pending list, with make and the tools as stubs."""
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pending", tmp_path / "signoff" / "pending")
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in TOOLS:
        stub(tools, name, "exit 0")
    return tmp_path


def ci(project, failing_target):
    stub(project / "tools", "make", f'[ "$1" = "{failing_target}" ] && exit 2\nexit 0')
    environment = dict(os.environ, PATH=f"{project / 'tools'}:{os.environ['PATH']}")
    return subprocess.run(["bash", str(project / ".ci" / "run")], capture_output=True, text=True, env=environment)


def test_passing_stages_pass(project):
    done = ci(project, "none")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "signoff/pending:" in done.stdout


@pytest.mark.parametrize("target", ["setup", "", "test"])
def test_failing_stage_fails_the_run(project, target):
    done = ci(project, target)
    assert done.returncode != 0, done.stdout + done.stderr


def test_failing_test_stage_still_prints_pending(project):
    done = ci(project, "test")
    assert "stage test:" in done.stdout
    assert "roadmap:" in done.stdout


def test_missing_tool_fails_the_run(project):
    # the tools folder is the whole PATH, so an installed netgen cannot stand in
    (project / "tools" / "netgen").unlink()
    stub(project / "tools", "make", "exit 0")
    for name in ("dirname", "grep"):
        (project / "tools" / name).symlink_to(shutil.which(name))
    environment = dict(os.environ, PATH=str(project / "tools"))
    done = subprocess.run([shutil.which("bash"), str(project / ".ci" / "run")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0
    assert "missing tool: netgen" in done.stdout
