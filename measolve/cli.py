import argparse
import sys
from pathlib import Path

from measolve import devices, proof, size, spice

PLOT_LENGTHS_UM = (0.15, 0.5, 4.0)
PLOT_VDS_V = 0.9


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
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for device in devices.POLARITY:
        figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=80)
        for corner in devices.CORNERS:
            table = devices.read_table(device, corner, args.tables)
            for length in PLOT_LENGTHS_UM:
                points = devices.curve(table, length, PLOT_VDS_V)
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
        figure.savefig(path)
        pyplot.close(figure)
        print(f"wrote {path}")
    return 0


def vco_plot(args):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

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
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    pyplot.close(figure)
    print(f"wrote {args.out}")
    return 0


def loop_study(args):
    from measolve import study
    design, results, path = study.run(args.out, args.jobs)
    print(f"wrote {path}")
    for row in study.summary(results):
        figures = " ".join(f"{key}={row[key]:.4g}" if row[key] is not None else f"{key}=none"
                           for key in study.FIGURES + (["speedup_least"] if "speedup_least" in row else []))
        print(f"{row['case']:18} {row['value']!s:18} {row['corner']:3} worst at {row['worst_delay_us']:4.1f} us {figures}")
    if args.plots:
        print(f"wrote {study.plots(design, results, args.out)}")
    return 0


def load_step_length(args):
    from measolve import loop, study
    design = study.parts()
    print(f"{'corner':7}{'clock':10}{'quiet_us':>10}{'step_us':>10}{'settle_us':>11}{'end_us':>9}"
          f"{'periods':>9}{'vout_10us_v':>13}")
    for corner in ("tt", "ss", "ff"):
        for name, fixed in (("adaptive", None), ("fixed", study.FIXED_HZ)):
            length = loop.bench_length(study.regulator(design, corner, fixed_hz=fixed), study.LOW_A,
                                       study.HIGH_A)
            if length is None:
                print(f"{corner:7}{name:10}  not settled within 400 us")
                continue
            print(f"{corner:7}{name:10}{1e6 * length['quiet_s']:10.1f}{1e6 * length['step_s']:10.1f}"
                  f"{1e6 * length['settle_s']:11.1f}{1e6 * length['end_s']:9.1f}{length['periods']:9d}"
                  f"{length['vout_10us_v']:13.3f}")
    return 0


def sizing(args):
    sizes, unit, rows, vco_sizes, vco_rows, timing = size.size(args.inputs, args.out)
    print(f"wrote {args.out}")
    print(f"{'corner':8}" + "".join(f"{name:>17}" for name in size.PREDICTIONS))
    for row in rows:
        print(f"{row['corner']:8}" + "".join(f"{row[name]:17.4g}" for name in size.PREDICTIONS))
    print(f"VCO: V-to-I resistor {vco_sizes.vtoi_resistor_um:g} um, minimum-current leg "
          f"{vco_sizes.minimum_segments} segments, mirror 1/{vco_sizes.mirror_units}")
    print(f"{'corner':8}VCO frequency (MHz) at the vco_tune points, with wiring")
    for corner, frequencies in vco_rows.items():
        print(f"{corner:8}" + "".join(f"{value:8.3g}" for value in frequencies))
    print("decision timing at the least slack, errors from 2 mV to full scale")
    print(f"{'corner':8}" + "".join(f"{name:>15}" for name in size.TIMING))
    for row in size.timing_rows(timing):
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
    made.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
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
    studied.add_argument("--jobs", type=int, default=4)
    studied.add_argument("--plots", action="store_true", help="also the PNG plots (needs matplotlib)")
    studied.set_defaults(action=loop_study)
    lengths = commands.add_parser("load-step-length",
                                  help="simulated time and clock periods of the load_step bench, from the cycle model")
    lengths.set_defaults(action=load_step_length)
    proved = commands.add_parser("proof", help="predictions against a sign-off values file")
    proved.add_argument("values", help="values.csv of a sign-off run")
    proved.add_argument("--sizes", default=str(size.SIZES))
    proved.add_argument("--netlists", help="the run's netlists folder, whose sizes must match")
    proved.set_defaults(action=proving)
    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except (spice.SpiceError, devices.TableError, size.SizeError, proof.ProofError) as error:
        print(f"measolve {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
