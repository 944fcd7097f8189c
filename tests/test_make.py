import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_MESSAGE = "PDK_ROOT must name the folder that holds sky130A"

RULES = {
    "netlists": ("XSCHEM", "build/netlist/comparator.spice", "build/xschem/comparator.log"),
    "layout": ("MAGIC", "build/gds/comparator.gds", "build/mag/comparator.log"),
}


# TREE AND TOOLS

@pytest.fixture
def tree(tmp_path):
    """A copy of the Makefile and the sources its build rules read, with the sizing tool that
    turns design/sizes.toml into build/sizes.tcl."""
    path = tmp_path / "tree"
    path.mkdir()
    shutil.copy(ROOT / "Makefile", path)
    for folder in ["xschem", "layout", "design", "measolve"]:
        shutil.copytree(ROOT / folder, path / folder)
    (path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "pending", path / "signoff")
    return path


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "pdk"
    (path / "sky130A").mkdir(parents=True)
    return path


def stub(tmp_path, name, body=""):
    """A stand-in for a tool that logs each call to tmp_path/calls and then runs body."""
    path = tmp_path / name
    path.write_text(f'#!/bin/sh\necho "{name} stub ran"\necho {name} >> "{tmp_path}/calls"\n{body}\n')
    path.chmod(0o755)
    return path


def calls(tmp_path):
    path = tmp_path / "calls"
    return path.read_text().split() if path.exists() else []


def make(tree, *args, pdk_root=None):
    # A make above pytest (make test) passes its flags and command-line variables down in
    # MAKEFLAGS, so drop them to keep this make's variables our own.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "PDK_ROOT")}
    env["HOME"] = str(tree.parent)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "-C", str(tree), *args], env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=60)


# KIT CHECK

@pytest.mark.parametrize("setting", ["unset", "empty", "no sky130A"])
def test_missing_kit_stops_before_any_tool(tree, tmp_path, setting):
    pdk_root = {"unset": None, "empty": "", "no sky130A": tmp_path}[setting]
    xschem = stub(tmp_path, "xschem")
    magic = stub(tmp_path, "magic")
    result = make(tree, "netlists", "layout", f"XSCHEM={xschem}", f"MAGIC={magic}",
                  pdk_root=pdk_root)
    assert result.returncode != 0
    assert KIT_MESSAGE in result.stdout
    assert calls(tmp_path) == []
    assert not (tree / "build").exists()


@pytest.mark.parametrize("target", ["pending", "clean"])
def test_targets_without_kit(tree, target):
    result = make(tree, target)
    assert result.returncode == 0, result.stdout
    assert KIT_MESSAGE not in result.stdout


# BUILD RULES

@pytest.mark.parametrize("target", RULES)
@pytest.mark.parametrize("body", ["", ": > {output}"], ids=["no output", "empty output"])
def test_tool_without_output_fails_and_retries(tree, tmp_path, kit, target, body):
    variable, output, log = RULES[target]
    tool = stub(tmp_path, variable.lower(), body.format(output=output))
    for run in (1, 2):
        result = make(tree, target, f"{variable}={tool}", pdk_root=kit)
        assert result.returncode != 0
        assert f"{variable.lower()} stub ran" in result.stdout
        assert f"see {log}" in result.stdout
        assert not (tree / output).exists()
        assert calls(tmp_path) == [variable.lower()] * run


def test_tool_with_output_builds_once(tree, tmp_path, kit):
    # the generator is the fifth argument of the Magic command line
    magic = stub(tmp_path, "magic", 'echo GDS > build/gds/$(basename "$5" .tcl).gds')
    for run in (1, 2):
        result = make(tree, "layout", f"MAGIC={magic}", pdk_root=kit)
        assert result.returncode == 0, result.stdout
    assert calls(tmp_path) == ["magic", "magic"]


@pytest.mark.parametrize("line", ["XM1 d g s b nfet L=? W=2", "XM1 d g s b nfet L=tcleval($x) W=2"])
def test_netlist_with_a_size_that_did_not_resolve_fails(tree, tmp_path, kit, line):
    # xschem writes ? for a tcleval() whose variable is missing, and still exits 0
    xschem = stub(tmp_path, "xschem", f"mkdir -p build/netlist\nfor cell in comparator pass_unit; do "
                  f"echo '{line}' > build/netlist/$cell.spice; done")
    result = make(tree, "netlists", f"XSCHEM={xschem}", pdk_root=kit)
    assert result.returncode != 0
    assert "a size did not reach the netlist" in result.stdout
    assert not (tree / "build/netlist/comparator.spice").exists()


# SPEC

def test_spec_needs_signoff_run(tree):
    result = make(tree, "spec")
    assert result.returncode != 0
    assert "make signoff" in result.stdout
    assert "No rule to make target" not in result.stdout
    assert not (tree / "spec").exists()


# SIGN-OFF CORES

@pytest.mark.parametrize("jobs, expected", [("2", "signoff/full.toml -j 2"), ("", "signoff/full.toml")])
def test_jobs_reach_signoff(tree, tmp_path, kit, jobs, expected):
    signoff = stub(tmp_path, "signoff", 'echo "arguments: $*"')
    result = make(tree, "-o", "netlists", "-o", "layout", "-o", "build/size/sizes.toml", "signoff",
                  f"SIGNOFF={signoff}",
                  f"JOBS={jobs}", pdk_root=kit)
    assert result.returncode == 0, result.stdout
    assert f"arguments: run {expected}\n" in result.stdout
