import argparse
import os
import sys
import tempfile
from pathlib import Path

from measolve import devices, loop, proof, size, spice

PLOT_LENGTHS_UM = (0.15, 0.5, 4.0)
PLOT_VDS_V = 0.9


class UsageError(ValueError):
    pass


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} must be 1 or more")
    return value


def pyplot_or_refuse(option=None):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        needed = f"{option} needs matplotlib, which" if option else "matplotlib"
        raise UsageError(f"{needed} does not import ({error})") from None
    return pyplot


def save_figure(pyplot, figure, path):
    """savefig into a temporary file beside path, renamed over path once complete."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=path.suffix,
                                             dir=path.parent)
        os.close(handle)
        try:
            figure.savefig(temporary)
            os.replace(temporary, path)
        except OSError as error:
            # name the output, not the temporary file
            raise OSError(error.errno, error.strerror, str(path)) from None
        finally:
            if os.path.exists(temporary):
                os.unlink(temporary)
    finally:
        pyplot.close(figure)


def tables(args):
    command = "measolve tables" + (f" --jobs {args.jobs}" if args.jobs != 1 else "")
    path = devices.regenerate(out=args.out, work=args.work, jobs=args.jobs, command=command)
    for device in devices.POLARITY:
        for corner in devices.CORNERS:
            print(f"wrote {devices.table_path(device, corner, args.out)}")
    for name in (devices.RESISTOR, devices.CAPACITOR):
        print(f"wrote {Path(args.out) / name}.csv")
    print(f"wrote {path}")
    return 0


def plots(args):
    pyplot = pyplot_or_refuse()
    out = Path(args.out)
    if out.exists() and not out.is_dir():
        raise UsageError(f"--out {out} is not a folder")

    # every curve is read before the first plot is written, so a bad table leaves no plots
    curves = {(device, corner, length): devices.curve(table, length, PLOT_VDS_V)
              for device in devices.POLARITY for corner in devices.CORNERS
              for table in [devices.read_table(device, corner, args.tables)]
              for length in PLOT_LENGTHS_UM}

    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for device in devices.POLARITY:
        figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=80)
        for corner in devices.CORNERS:
            for length in PLOT_LENGTHS_UM:
                points = curves[device, corner, length]
                points = points[points["vgs_v"] >= 0.2]
                label = f"{corner}, L = {length:g} um"
                left.semilogx(points["id_w_a_per_um"], points["gm_id_per_v"], styles[corner], label=label)
                right.semilogy(points["gm_id_per_v"], points["ft_hz"], styles[corner], label=label)
        left.set_xlabel("ID/W (A/um)")
        left.set_ylabel("gm/ID (1/V)")
        right.set_xlabel("gm/ID (1/V)")
        right.set_ylabel("ft (Hz)")
        right.legend(fontsize=6)
        figure.suptitle(f"{device}, W = {devices.WIDTH_UM:g} um, |VDS| = {PLOT_VDS_V:g} V", fontsize=9)
        figure.tight_layout()
        path = out / f"{device}.png"
        save_figure(pyplot, figure, path)
        print(f"wrote {path}")
    return 0


def vco_plot(args):
    if Path(args.out).suffix != ".png":
        raise UsageError(f"--out {args.out} must name a .png file")
    pyplot = pyplot_or_refuse()

    from measolve import vco
    values = proof.read_values(args.values)
    sizes, control = size.read_vco(args.sizes)
    points = vco.control_points(*control)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=80)
    for corner, colour in zip(devices.CORNERS, ("tab:blue", "tab:red", "tab:green")):
        measured = [proof.measured(values, row, corner, args.values, ("schematic", "layout"))
                    for row in proof.VCO_ROWS]
        kind = values[proof.VCO_ROWS[0], corner][2]
        predicted = [1e-6 * vco.frequency(sizes, corner, point, wiring=kind == "layout")
                     for point in points]
        axes.plot(points, measured, "o-", color=colour, label=f"{corner}, vco_tune ({kind})")
        axes.plot(points, predicted, "--", color=colour, label=f"{corner}, measolve")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("f (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save_figure(pyplot, figure, args.out)
    print(f"wrote {args.out}")
    return 0


def loop_study(args):
    from measolve import study

    # the study takes about 25 CPU-minutes, so what would stop it at the end is checked first
    if args.plots:
        pyplot_or_refuse("--plots")
    out = Path(args.out)
    if out.exists() and not out.is_dir():
        raise UsageError(f"--out {out} is not a folder")
    design, results, path = study.run(args.out, args.jobs)
    print(f"wrote {path}")
    print(f"unit curve: {design['unit_netlist']}; {study.START_PHASES} start phases over a clock "
          f"period, {study.STEP_PHASES} step phases over each measured 1 mA cycle")
    for row in study.summary(results):
        keys = study.FIGURES + ["sign_changes_1ma"] + (["speedup_least"] if "speedup_least" in row else [])
        figures = " ".join(f"{key}={row[key]:.4g}" if row[key] is not None else f"{key}=none"
                           for key in keys)
        cycle = "cycle none" if row["cycle_us"] is None else \
            f"cycle {row['cycle_us'][0]:.2f}-{row['cycle_us'][1]:.2f} us"
        print(f"{row['case']:15} {row['value']!s:22} {row['corner']:3} {cycle:22} {figures}")
    if args.plots:
        print(f"wrote {study.plots(design, results, args.out)}")
    return 0


def loop_fixed_compare(args):
    from measolve import study
    folder = Path(args.folder)
    if not folder.is_dir():
        raise UsageError(f"{folder} is not a folder")
    print(f"{'corner':7}{'source':8}" + "".join(f"{key:>19}" for key in study.COMPARED))
    for corner, pair in study.fixed_comparison(folder).items():
        for source, figures in zip(("bench", "model"), pair):
            cells = [f"{figures[key]:19.4g}" if isinstance(figures[key], float) else f"{figures[key]!s:>19}"
                     for key in study.COMPARED]
            print(f"{corner:7}{source:8}" + "".join(cells))
    return 0


def load_step_length(args):
    from measolve import loop, study
    design = study.parts()
    low, high = design["loads"]
    print(f"{'corner':7}{'clock':10}{'near_us':>9}{'quiet_us':>10}{'window_us':>11}{'step_us':>9}"
          f"{'settle_us':>11}{'end_us':>9}{'periods':>9}")
    for corner in ("tt", "ss", "ff"):
        for name, fixed in (("adaptive", None), ("fixed", study.FIXED_HZ)):
            length = loop.bench(study.regulator(design, corner, fixed_hz=fixed), low, high)
            if length is None:
                print(f"{corner:7}{name:10}  stopped: no window, or not settled 200 us after the step")
                continue
            print(f"{corner:7}{name:10}{1e6 * length['near_s']:9.2f}{1e6 * length['quiet_s']:10.2f}"
                  f"{1e6 * length['window_s']:11.2f}{1e6 * length['step_s']:9.2f}"
                  f"{length['t_settle_us']:11.2f}{1e6 * length['end_s']:9.1f}{length['periods']:9d}")
    return 0


def _aim(row):
    if row["relation"] is None:
        return ""
    if row["relation"] == "+-":
        text = f"{row['aim'][0]:.4g} +- {row['aim'][1]:.3g}"
    else:
        text = f"{row['relation']} {row['aim']:.4g}"
    return text + (f" at {row['corner']}" if row["corner"] else "")


def unit_curve(args):
    import numpy as np

    from measolve import pass_unit

    layout, schematic, out = Path(args.layout), Path(args.schematic), Path(args.out)
    for option, folder in (("--layout", layout), ("--schematic", schematic)):
        if not folder.is_dir():
            raise UsageError(f"{option} {folder} is not a folder")
    if layout.resolve() == schematic.resolve():
        raise UsageError(f"--layout and --schematic both name {layout}")
    if out.suffix != ".csv" or out.is_dir():
        raise UsageError(f"--out {out} must name a .csv file")
    path = pass_unit.write_curves(layout, schematic, out, command="make unit-curves (measolve unit-curve)")
    print(f"wrote {path}")
    print(f"{'netlist':11}" + "".join(f"{corner:>10}" for corner in devices.CORNERS)
          + f"   mA at {pass_unit.CURVE_VREF_V:g} V")
    for netlist in pass_unit.NETLISTS:
        currents = [1e3 * np.interp(pass_unit.CURVE_VREF_V, *pass_unit.read_curve(netlist, corner, path))
                    for corner in devices.CORNERS]
        print(f"{netlist:11}" + "".join(f"{value:10.5g}" for value in currents))
    return 0


def sizing(args):
    result = size.size(args.inputs, args.out)
    previous, text = result["previous"], result["text"]
    if previous is None:
        state = "written, no file before"
    elif previous == text:
        state = "unchanged"
    else:
        keys = size.changed_keys(previous, text)
        state = "changed: " + (", ".join(keys[:6]) + (f" and {len(keys) - 6} more" if len(keys) > 6 else "")
                               if keys else "comments only")
    print(f"{size.shown(args.out)} {state}")
    for note in result["notes"]:
        print(f"note: {note}")

    print()
    for key, value in size.chosen(result):
        print(f"{key} = {size._value(value)}")

    print()
    rows = size.figures(result)
    corners = list(rows[0]["values"])
    print(f"{'figure':16}" + "".join(f"{corner:>10}" for corner in corners)
          + f"  {'aim':18}{'margin':>9}  conditions")
    for row in rows:
        margin = f"{row['margin']:9.3g}" if row["margin"] is not None else " " * 9
        print(f"{row['figure']:16}" + "".join(f"{'-':>10}" if row["values"][corner] is None
                                              else f"{row['values'][corner]:10.4g}" for corner in corners)
              + f"  {_aim(row):18}{margin}  {row['condition']}")

    print()
    print(f"{'corner':8}VCO frequency (MHz) at the vco_tune points, with wiring")
    for corner, frequencies in result["vco_rows"].items():
        print(f"{corner:8}" + "".join(f"{value:8.3g}" for value in frequencies))
    print("decision timing at the least slack, errors from 2 mV to full scale")
    print(f"{'corner':8}" + "".join(f"{name:>15}" for name in size.TIMING))
    for row in size.timing_rows(result["timing"]):
        print(f"{row['corner']:8}" + "".join(f"{row[name]:15.4g}" for name in size.TIMING))
    return 0


def sizes_tcl(args):
    sys.stdout.write(size.tcl(args.sizes))
    return 0


def proving(args):
    return proof.run(args.values, args.sizes, netlists=args.netlists)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measolve")
    commands = parser.add_subparsers(dest="command", required=True)
    made = commands.add_parser("tables", help="device tables and Pelgrom coefficients from ngspice")
    made.add_argument("--out", default=str(devices.TABLES))
    made.add_argument("--work", default="build/tables", help="one run folder for each ngspice run")
    made.add_argument("--jobs", type=positive_int, default=1, help="ngspice runs at once, one thread each")
    made.set_defaults(action=tables)
    drawn = commands.add_parser("plots", help="PNG plots of the device tables")
    drawn.add_argument("--tables", default=str(devices.TABLES))
    drawn.add_argument("--out", default="doc/devices")
    drawn.set_defaults(action=plots)
    sized = commands.add_parser("size", help="design/dldo.toml to design/sizes.toml and predictions")
    sized.add_argument("--inputs", default=str(size.INPUTS))
    sized.add_argument("--out", default=str(size.SIZES))
    sized.set_defaults(action=sizing)
    tcl = commands.add_parser("tcl", help="a sizes file as Tcl for the xschem and Magic generators")
    tcl.add_argument("sizes", nargs="?", default=str(size.SIZES))
    tcl.set_defaults(action=sizes_tcl)
    tuned = commands.add_parser("vco-plot", help="PNG of the VCO's tuning curves, measured and predicted")
    tuned.add_argument("values", help="values.csv of a sign-off run")
    tuned.add_argument("--sizes", default=str(size.SIZES))
    tuned.add_argument("--out", default="doc/vco/tuning.png")
    tuned.set_defaults(action=vco_plot)
    studied = commands.add_parser("loop-study", help="load steps of the cycle model over corners, phases and choices")
    studied.add_argument("--out", default="doc/loop_study")
    studied.add_argument("--jobs", type=positive_int, default=4)
    studied.add_argument("--plots", action="store_true", help="also the PNG plots (needs matplotlib)")
    studied.set_defaults(action=loop_study)
    lengths = commands.add_parser("load-step-length",
                                  help="simulated time and clock periods of the load_step bench, from the cycle model")
    lengths.set_defaults(action=load_step_length)
    compared = commands.add_parser("loop-fixed-compare",
                                   help="figures of a loop_fixed run against the cycle model on the deck's timing")
    compared.add_argument("folder", help="the bench's run folder, holding CORNER/loop_fixed.txt")
    compared.set_defaults(action=loop_fixed_compare)
    curved = commands.add_parser("unit-curve", help="table of the pass unit's current against VOUT from two signoff sim folders")
    curved.add_argument("--layout", default="build/unit_curve/layout", help="the unit bench's run on the extracted netlist")
    curved.add_argument("--schematic", default="build/unit_curve/schematic", help="the same bench on the schematic")
    curved.add_argument("--out", default="tables/unit_curve.csv")
    curved.set_defaults(action=unit_curve)
    proved = commands.add_parser("proof", help="predictions against a sign-off values file")
    proved.add_argument("values", help="values.csv of a sign-off run")
    proved.add_argument("--sizes", default=str(size.SIZES))
    proved.add_argument("--netlists", help="the run's netlists folder, whose sizes must match")
    proved.set_defaults(action=proving)
    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except (spice.SpiceError, devices.TableError, size.SizeError, proof.ProofError, loop.LoopError,
            UsageError) as error:
        print(f"measolve {args.command}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        # os.replace names its source first, but the reader knows the destination
        where = error.filename2 or error.filename
        print(f"measolve {args.command}: " + (f"{where}: " if where else "") + f"{error.strerror or error}",
              file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
