import math
import re
from pathlib import Path

from measolve import spice

TRAN = re.compile(r"^(\s*)(\.?tran)\s+(.*?)\s*$", re.I)
DECK = re.compile(r'^(\s*deck\s*=\s*")([^"]+)(".*)$')
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TIME = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?$", re.I)
VECTOR = re.compile(r"^\$&(\w+)$")


class FineStepError(ValueError):
    pass


def seconds(token):
    match = TIME.match(token)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def _finer_tran(indent, word, arguments, factor, name, number):
    words = arguments.split()
    flags = [item for item in words if item.lower() == "uic"]
    times = [item for item in words if item.lower() != "uic"]
    if not 2 <= len(times) <= 4:
        raise FineStepError(f"{name}:{number}: cannot read the transient '{word} {arguments}'")
    for item in times:
        if seconds(item) is None and not VECTOR.match(item):
            raise FineStepError(f"{name}:{number}: cannot read the time '{item}' in '{word} {arguments}'")
    largest = times[3] if len(times) == 4 else times[0]
    start = times[2] if len(times) >= 3 else "0"
    lines = []
    value = seconds(largest)
    if value is not None:
        if not (math.isfinite(value) and value > 0):
            raise FineStepError(f"{name}:{number}: the largest step '{largest}' is not positive")
        finer = f"{value / factor:.6g}"
    else:
        # a step held in a control vector gets a finer copy of its own
        vector = VECTOR.match(largest).group(1)
        lines.append(f"{indent}let fine_{vector} = {vector} / {factor:g}")
        finer = f"$&fine_{vector}"
    lines.append(f"{indent}{word} {times[0]} {times[1]} {start} {finer}" + "".join(f" {flag}" for flag in flags))
    return lines


def finer_deck(text, factor, name="deck"):
    """The deck with the largest time step of every transient divided by factor."""
    if not factor > 1:
        raise FineStepError(f"{name}: the factor {factor!r} must be above 1")
    out, found = [], 0
    for number, line in enumerate(text.splitlines(), start=1):
        match = TRAN.match(line)
        if match and not line.lstrip().startswith("*"):
            out += _finer_tran(*match.groups(), factor, name, number)
            found += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n", found


def finer_config(text, folder):
    """The sign-off configuration with every bench's deck taken from folder."""
    out, decks = [], []
    for line in text.splitlines():
        match = DECK.match(line)
        if match:
            deck = Path(match.group(2))
            decks.append(deck)
            line = f"{match.group(1)}{Path(folder) / deck.name}{match.group(3)}"
        out.append(line)
    return "\n".join(out) + "\n", decks


def write(config, out, factor):
    """Finer copies of every deck of config, and a configuration that runs them, into out."""
    config, out = Path(config), Path(out)
    if not config.is_file():
        raise FineStepError(f"{config}: no such configuration")
    text, decks = finer_config(config.read_text(), out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for deck in decks:
        if not deck.is_file():
            raise FineStepError(f"{config}: no deck {deck}")
        body, found = finer_deck(deck.read_text(), factor, str(deck))
        _write(out / deck.name, body)
        written.append((deck, found))
    _write(out / config.name, text)
    return out / config.name, written


def _write(path, text):
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


# COMPARISON
# signoff sim leaves each run's log in spec/BENCH/RUN/run.log, where RUN is the corner or
# CORNER_sample_N, and a post script's figures in its own log beside it.

def run_figures(folder):
    """{(bench, run): {name: [values]}} from the run logs of a signoff sim folder."""
    folder = Path(folder)
    runs = {}
    for log in sorted(folder.glob("spec/*/*/*.log")):
        figures = runs.setdefault((log.parent.parent.name, log.parent.name), {})
        for line in log.read_text(errors="replace").splitlines():
            match = spice.FIGURE.match(line)
            if not match:
                continue
            if not spice.NUMBER.match(match.group(2)):
                raise FineStepError(f"{log}: cannot read the figure line '{line.strip()}'")
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not runs:
        raise FineStepError(f"{folder}: no run logs under spec/")
    return runs


def compare(base, fine, limits):
    """Rows of (bench, run, figure, committed value, finer value, limit) for the figures that
    limits names, {bench: {figure: the row's limit}}."""
    base_runs, fine_runs = run_figures(base), run_figures(fine)
    rows = []
    for key in sorted(base_runs):
        if key not in fine_runs:
            raise FineStepError(f"{fine}: no run {key[0]} {key[1]}")
        for name, limit in limits.get(key[0], {}).items():
            old, new = base_runs[key].get(name), fine_runs[key].get(name)
            if old is None or new is None or len(old) != len(new):
                raise FineStepError(f"{key[0]} {key[1]}: {name} is missing or printed a different "
                                    f"number of times ({old} against {new})")
            rows += [(key[0], key[1], name, a, b, limit) for a, b in zip(old, new)]
    return rows


def row_figures(config):
    """{bench: {figure: limit}} for the rows of a configuration and its includes. A row with both
    bounds gives the one of smaller magnitude, and a figure read by several rows the least."""
    import tomllib

    limits, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise FineStepError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise FineStepError(f"{path}: {error}") from None
        included = data.get("include", [])
        pending += [Path(item) for item in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            bench, _, name = row.get("figure", "").partition(".")
            bounds = [abs(float(row[key])) for key in ("min", "max") if key in row]
            if not name or not bounds:
                raise FineStepError(f"{path}: row {row.get('name', '?')} has no figure or no limit")
            figures = limits.setdefault(bench, {})
            figures[name] = min(bounds + ([figures[name]] if name in figures else []))
    return limits


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m measolve.finestep")
    commands = parser.add_subparsers(dest="command", required=True)
    made = commands.add_parser("write", help="finer copies of the decks and a configuration that runs them")
    made.add_argument("config")
    made.add_argument("--out", required=True)
    made.add_argument("--factor", type=float, default=10)
    compared = commands.add_parser("compare", help="the rows' figures of two signoff sim folders")
    compared.add_argument("config", help="the configuration whose rows name the figures")
    compared.add_argument("base")
    compared.add_argument("fine")
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            path, written = write(args.config, args.out, args.factor)
            for deck, found in written:
                print(f"{deck}: {found} transients, largest step / {args.factor:g}")
            print(f"wrote {path}")
        else:
            rows = compare(args.base, args.fine, row_figures(args.config))
            print(f"{'bench':14}{'run':14}{'figure':22}{'committed':>14}{'finer':>14}{'change':>10}"
                  f"{'of limit':>11}")
            for bench, run, name, old, new, limit in rows:
                change = f"{100 * (new - old) / abs(old):+.2f} %" if old else f"{new - old:+.3g}"
                share = f"{100 * (new - old) / limit:+.2f} %" if limit else "-"
                print(f"{bench:14}{run:14}{name:22}{old:14.6g}{new:14.6g}{change:>10}{share:>11}")
    except FineStepError as error:
        print(f"measolve.finestep {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
