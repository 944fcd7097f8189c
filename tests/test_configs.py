import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KEYS = ("figure", "cell", "unit", "min", "max")


def rows(text):
    return {row["name"]: row for row in tomllib.loads(text).get("spec", [])}


def missing_twins(short, full):
    """Rows that CI holds at tt only and the full form does not hold at ss and ff to the same limit."""
    missing = []
    for name, row in short.items():
        if row.get("corners") != ["tt"]:
            continue
        twin = full.get(f"{name}_corners")
        if twin is None or twin.get("corners") != ["ss", "ff"] \
                or any(twin.get(key) != row.get(key) for key in KEYS):
            missing.append(name)
    return missing


# CI AND THE FULL FORM

def test_every_tt_only_row_has_its_twin_in_the_full_form():
    short = rows((ROOT / "signoff" / "dldo.toml").read_text())
    full = rows((ROOT / "signoff" / "full.toml").read_text())
    assert [name for name in short if short[name].get("corners") == ["tt"]]
    assert missing_twins(short, full) == []


SHORT = '[[spec]]\nname = "a"\nfigure = "b.c"\ncell = "d"\ncorners = ["tt"]\nmin = 64\n'
TWIN = '[[spec]]\nname = "a_corners"\nfigure = "b.c"\ncell = "d"\ncorners = ["ss", "ff"]\nmin = 64\n'


@pytest.mark.parametrize("twin, missing", [
    (TWIN, []),
    ("", ["a"]),
    (TWIN.replace("min = 64", "min = 63"), ["a"]),
    (TWIN.replace('"b.c"', '"b.e"'), ["a"]),
    (TWIN.replace('["ss", "ff"]', '["ss"]'), ["a"]),
    (TWIN + 'unit = "mA"\n', ["a"]),
])
def test_a_twin_that_differs_is_missing(twin, missing):
    assert missing_twins(rows(SHORT), rows(twin)) == missing
