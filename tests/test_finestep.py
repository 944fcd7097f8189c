import pytest

from measolve import finestep
from measolve.finestep import FineStepError


# DECKS

@pytest.mark.parametrize("line, expected", [
    ("tran 1n 200n", "tran 1n 200n 0 1e-10"),
    ("tran 0.05n 480n", "tran 0.05n 480n 0 5e-12"),
    ("  tran 5n 4.2u 0 20n", "  tran 5n 4.2u 0 2e-09"),
    (".tran 1n 1u 10n 10n uic", ".tran 1n 1u 10n 1e-09 uic"),
    ("tran 1e-9 2e-6 0 1e-8", "tran 1e-9 2e-6 0 1e-09"),
])
def test_largest_step_divided(line, expected):
    body, found = finestep.finer_deck(f"* title\n{line}\n", 10)
    assert body.splitlines()[1:] == [expected]
    assert found == 1


def test_step_in_a_vector_gets_a_finer_copy():
    body, found = finestep.finer_deck("* t\n.control\n  tran $&step_s $&run_s 0 $&step_s\n.endc\n", 10)
    assert body.splitlines()[2:4] == ["  let fine_step_s = step_s / 10",
                                      "  tran $&step_s $&run_s 0 $&fine_step_s"]


def test_comments_and_other_lines_stay():
    text = "* tran 1n 2n in a comment\nVCLK clk 0 pulse(0 1 1n)\nop\n"
    body, found = finestep.finer_deck(text, 10)
    assert body == text
    assert found == 0


@pytest.mark.parametrize("line", ["tran 1n", "tran 1n 2n 0 1n 5n", "tran 1x 2n", "tran 1n 2n 0 0"])
def test_garbled_transient_names_the_line(line):
    with pytest.raises(FineStepError, match=r"bench.sp:2: "):
        finestep.finer_deck(f"* title\n{line}\n", 10, "bench.sp")


@pytest.mark.parametrize("factor", [1, 0.5, -10])
def test_factor_must_shrink_the_step(factor):
    with pytest.raises(FineStepError, match="factor"):
        finestep.finer_deck("* t\ntran 1n 2n\n", factor)


# CONFIGURATION

def test_write_moves_every_deck(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "a.sp").write_text("* a\ntran 1n 2n\n")
    (tmp_path / "benches" / "b.sp").write_text("* b\nop\n")
    (tmp_path / "dldo.toml").write_text('[[bench]]\nname = "a"\ndeck = "benches/a.sp"\n'
                                        '[[bench]]\nname = "b"\ndeck = "benches/b.sp"\n')
    path, written = finestep.write("dldo.toml", "fine", 10)
    assert 'deck = "fine/a.sp"' in path.read_text()
    assert 'deck = "fine/b.sp"' in path.read_text()
    assert [found for _, found in written] == [1, 0]
    assert (tmp_path / "fine" / "a.sp").read_text().splitlines()[1] == "tran 1n 2n 0 1e-10"


def test_write_refuses_a_missing_deck(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "dldo.toml").write_text('[[bench]]\nname = "a"\ndeck = "benches/a.sp"\n')
    with pytest.raises(FineStepError, match="no deck benches/a.sp"):
        finestep.write("dldo.toml", "fine", 10)


def test_row_figures_follow_the_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "r1"\nfigure = "kickback.kickback_mv"\nmax = 2\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "r2"\n'
                                       'figure = "comp_decision.t_decide_ns"\nmax = 40\n'
                                       '[[spec]]\nname = "r3"\nfigure = "bias.iout_ua"\nmin = 0.7\nmax = 1.3\n')
    assert finestep.row_figures("own.toml") == {"comp_decision": {"t_decide_ns": 40.0},
                                               "kickback": {"kickback_mv": 2.0}, "bias": {"iout_ua": 0.7}}


@pytest.mark.parametrize("first, second", [(10, 0.6), (0.6, 10)])
def test_a_figure_read_by_two_rows_takes_the_smaller_limit(tmp_path, first, second):
    path = tmp_path / "own.toml"
    path.write_text(f'[[spec]]\nname = "a"\nfigure = "span.fmin_mhz"\nmax = {first}\n'
                    f'[[spec]]\nname = "b"\nfigure = "span.fmin_mhz"\nmin = {second}\n')
    assert finestep.row_figures(path) == {"span": {"fmin_mhz": 0.6}}


def test_a_row_without_a_limit_is_refused(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "span.fmin_mhz"\n')
    with pytest.raises(FineStepError, match="row a has no figure or no limit"):
        finestep.row_figures(path)


def test_row_figures_refuse_a_garbled_configuration(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(FineStepError, match="own.toml"):
        finestep.row_figures(path)


# COMPARISON

def _runs(folder, logs):
    for (bench, run), text in logs.items():
        path = folder / "spec" / bench / run
        path.mkdir(parents=True)
        (path / "run.log").write_text(text)


def test_compare_pairs_every_printed_value(tmp_path):
    _runs(tmp_path / "base", {("comp_decision", "tt"): "t_decide_ns = 1.5\nt_decide_ns = 1.8\nx = 3\n"})
    _runs(tmp_path / "fine", {("comp_decision", "tt"): "t_decide_ns = 1.6\nt_decide_ns = 1.7\n"})
    rows = finestep.compare(tmp_path / "base", tmp_path / "fine", {"comp_decision": {"t_decide_ns": 40.0}})
    assert rows == [("comp_decision", "tt", "t_decide_ns", 1.5, 1.6, 40.0),
                    ("comp_decision", "tt", "t_decide_ns", 1.8, 1.7, 40.0)]


@pytest.mark.parametrize("fine_log", ["", "t_decide_ns = 1.6\n"])
def test_compare_refuses_a_missing_figure(tmp_path, fine_log):
    _runs(tmp_path / "base", {("comp_decision", "tt"): "t_decide_ns = 1.5\nt_decide_ns = 1.8\n"})
    _runs(tmp_path / "fine", {("comp_decision", "tt"): fine_log})
    with pytest.raises(FineStepError, match="t_decide_ns"):
        finestep.compare(tmp_path / "base", tmp_path / "fine", {"comp_decision": {"t_decide_ns": 40.0}})


def test_compare_refuses_a_missing_run(tmp_path):
    _runs(tmp_path / "base", {("unit", "tt"): "unit_ma = 0.2\n"})
    _runs(tmp_path / "fine", {("unit", "ss"): "unit_ma = 0.2\n"})
    with pytest.raises(FineStepError, match="no run unit tt"):
        finestep.compare(tmp_path / "base", tmp_path / "fine", {"unit": {"unit_ma": 0.2}})


def test_compare_refuses_an_empty_folder(tmp_path):
    (tmp_path / "base").mkdir()
    with pytest.raises(FineStepError, match="no run logs"):
        finestep.compare(tmp_path / "base", tmp_path / "base", {})


def test_compare_refuses_a_garbled_figure_line(tmp_path):
    _runs(tmp_path / "base", {("comp_decision", "tt"): "t_decide_ns = 1.5\n"})
    _runs(tmp_path / "fine", {("comp_decision", "tt"): "t_decide_ns = 1.5x\n"})
    with pytest.raises(FineStepError, match="cannot read the figure line 't_decide_ns = 1.5x'"):
        finestep.compare(tmp_path / "base", tmp_path / "fine", {"comp_decision": {"t_decide_ns": 40.0}})
