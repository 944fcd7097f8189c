import os
import shutil

import pytest

from measolve import spice

needs_kit = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                               reason="ngspice or the kit is not installed")

RC = """V1 a 0 pulse(0 1 1n 0.1n 0.1n 10n 20n)
R1 a b 1k
C1 b 0 1p
.control
tran 0.1n 5n
"""


# PARSING

def test_figures_are_read():
    log = "Circuit: * x\nt_rise_ns = 2.197000e+00\noffset_mv = -1.5\nNote: done\n"
    assert spice.parse_figures(log) == {"t_rise_ns": 2.197, "offset_mv": -1.5}


@pytest.mark.parametrize("line", ["offset_mv = abc", "offset_mv = nan", "gain = 1.2.3"])
def test_garbled_figure_raises(line):
    with pytest.raises(spice.SpiceError, match="cannot read the figure line"):
        spice.parse_figures(f"Circuit: * x\n{line}\n", "run_folder")


@pytest.mark.parametrize("line", ["Error: measure  t1  when(WHEN) : out of interval",
                                  " meas tran t1 when v(b)=2 failed!",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9"])
def test_reported_errors_raise(line):
    with pytest.raises(spice.SpiceError, match="run_folder"):
        spice.parse_figures(f"x = 1\n{line}\n", "run_folder")


def test_table_is_read(tmp_path):
    path = tmp_path / "sweep"
    path.write_text(" v-sweep  i(v1)\n 0.0 1.0e-3\n 0.5 2.0e-3\n")
    table = spice.read_table(path)
    assert list(table.columns) == ["v-sweep", "i(v1)"]
    assert table["i(v1)"].tolist() == [1e-3, 2e-3]


@pytest.mark.parametrize("text", [" v-sweep  i(v1)\n 0.0 1.0e-3\n 0.5\n",
                                  " v-sweep  i(v1)\n 0.0 abc\n",
                                  " v-sweep  i(v1)\n"])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "sweep"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no table"):
        spice.read_table(tmp_path / "none")


# KIT

def test_wrong_kit_fails_clearly(tmp_path):
    with pytest.raises(spice.SpiceError, match="no ngspice library of kit nokit"):
        spice.run(RC + "print v(b)\n.endc", tmp_path / "run", pdk="nokit")


def test_unset_kit_fails_clearly(tmp_path):
    with pytest.raises(spice.SpiceError, match="PDK_ROOT ''"):
        spice.kit_library(pdk_root="")


# RUNS

@needs_kit
def test_run_gives_figures_and_tables(tmp_path):
    body = RC + "meas tran t_half when v(b)=0.5 rise=1\nlet t_half_ns = 1e9 * (t_half - 1.05e-9)\n" \
                "print t_half_ns\nwrdata wave v(b)\n.endc"
    run = spice.run(body, tmp_path / "run", tables=["wave"])
    # an RC of 1 ns crosses half swing ln 2 ns after the middle of the 0.1 ns edge
    assert run.figure("t_half_ns") == pytest.approx(0.693, abs=0.02)
    assert list(run.tables["wave"].columns) == ["time", "v(b)"]
    assert (tmp_path / "run" / ".spiceinit").read_text().count("num_threads=1") == 1


@needs_kit
def test_failed_measure_raises(tmp_path):
    body = RC + "meas tran t_late when v(b)=2 rise=1\n.endc"
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "run")):
        spice.run(body, tmp_path / "run")


@needs_kit
def test_missing_output_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no table wave was written"):
        spice.run(RC + "print v(b)\n.endc", tmp_path / "run", tables=["wave"])


@needs_kit
def test_garbled_deck_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "run")):
        spice.run("R1 a\n.control\nop\nprint v(a)\n.endc", tmp_path / "run")


@needs_kit
def test_stale_table_is_not_read(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "wave").write_text(" time v(b)\n 0 0\n")
    with pytest.raises(spice.SpiceError, match="no table wave was written"):
        spice.run(RC + "print v(b)\n.endc", folder, tables=["wave"])
