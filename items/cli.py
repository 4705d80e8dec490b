import argparse
import json
import sys
from pathlib import Path

from items import kit, netlist, spec


def proof_cells():
    return list(spec.read()["proof"]["cells"])


def cell_list(values):
    names = [cell.strip() for value in values or [] for cell in value.split(",") if cell.strip()]
    if not names:
        return []
    known = netlist.cell_names()
    return list(dict.fromkeys(netlist.resolve_cell(name, known) for name in names))


ALL_NOTE = "written for the kit and direct checks with the left-out cells included; not a release library"


def all_path(output):
    return Path(output).with_name(f"{Path(output).stem}_all.lib")


def command_lib(args):
    from items import decks, liberty, pending, sample

    rows = pending.read()
    absent = set(pending.absent_cells(rows, args.corner))
    cells = args.cells or proof_cells()
    data = []
    everything = []
    for cell in cells:
        path = sample.nominal_path(args.build, args.corner, cell)
        if cell in absent:
            print(f"left out {cell}: listed as items:liberty:{cell}/{args.corner}/present")
            if path.is_file():
                everything.append(json.loads(path.read_text()))
            elif (decks.DECKS / f"{cell}.sp.j2").is_file():
                print(f"{path} is missing, so the kit and direct checks can't judge {cell}")
            continue
        if not path.is_file():
            print(f"{path} is missing; run `items sample --cells {cell} --corner {args.corner}` first")
            return 1
        data.append(json.loads(path.read_text()))
        everything.append(data[-1])
    if not data:
        print("no cell to write")
        return 1
    output = Path(args.output or Path(args.build) / f"items_{args.corner}.lib")
    checked = all_path(output)

    # a stale copy must never reach the checks
    checked.unlink(missing_ok=True)

    command = " ".join(["items lib", "--corner", args.corner]
                       + [f"--cells {cell}" for cell in args.cells] + ["-o", str(output)])
    try:
        liberty.write_library(data, args.corner, output, command)
        print(f"wrote {output} with {len(data)} cells: {', '.join(item['cell'] for item in data)}")
        liberty.write_library(everything, args.corner, checked, command, note=ALL_NOTE)
    except liberty.LibertyError as error:
        print(f"items lib failed: {error}")
        return 1
    print(f"wrote {checked} for the kit and direct checks with {len(everything)} cells: "
          f"{', '.join(item['cell'] for item in everything)}")

    # a left-out cell's sigmas do not depend on what kept it out, so its file is written as well
    from items import fit
    fitted = set(fit.fitted_cells(args.build, args.corner))
    for item in everything:
        if item["cell"] not in fitted:
            continue
        path = fit.sigma_csv_path(output, item["cell"])
        try:
            found = {method: fit.fit_path(args.build, args.corner, method, item["cell"]) for method in fit.BUILT}
            fits = {method: json.loads(source.read_text()) for method, source in found.items() if source.is_file()}
            fit.write_sigma_csv(fits, path, command)
        except (fit.FitError, ValueError, KeyError, OSError) as error:
            print(f"items lib failed: the sigma file of {item['cell']}: {error}")
            return 1
        print(f"wrote {path} with {len(fits['brute']['rows'])} rows and the sigmas of {', '.join(fits)}")
    for item in data:
        if not item["hidden"]:
            print(f"{item['cell']}: no hidden-power group, because every input edge moves the output")
    return 0


def command_compare(args):
    if args.against == "kit":
        from items import compare_kit
        return compare_kit.main(args)
    if args.against == "direct":
        from items import direct
        return direct.main(args)
    from items import methods
    return methods.main(args)


def command_check(args):
    if args.what == "paths":
        from items import paths
        return paths.main(["--lib", str(args.lib or Path(args.build) / f"items_{args.corner}.lib"),
                           "--corner", args.corner, "--build", str(args.build)]
                          + (["--jobs", str(args.jobs)] if args.jobs else []))
    if args.what == "sigma-space":
        from items import sigma_space
        return sigma_space.main(args)
    from items import bpv
    return bpv.main(args)


def parser():
    top = argparse.ArgumentParser(prog="items")
    commands = top.add_subparsers(dest="command", required=True)

    def common(sub):
        sub.add_argument("--corner", default="typ")
        sub.add_argument("--build", type=Path, default=Path("build"))
        sub.add_argument("--jobs", type=int, default=None)

    sub = commands.add_parser("sample", help="nominal measurements of cells")
    common(sub)
    sub.add_argument("--cells", action="append", default=[])
    sub.add_argument("--n", type=int, default=None)
    sub.add_argument("--seed", type=int, default=None)
    sub.add_argument("--run", choices=("ci", "proof"), default=None,
                     help="the Monte Carlo run whose cells, sample count and seed fill those not given")
    sub.add_argument("--method", choices=("brute", "smos", "round_trip"), default="brute",
                     help="the generator of the offsets (round_trip: the injected constants of data/round_trip.toml, "
                          "with its sample count and seed)")

    sub = commands.add_parser("lib", help="write the Liberty file")
    common(sub)
    sub.add_argument("--cells", action="append", default=[])
    sub.add_argument("-o", "--output", type=Path, default=None)

    sub = commands.add_parser("compare", help="compare the library with the kit or with direct runs")
    common(sub)
    sub.add_argument("--against", choices=("kit", "direct", "brute"), required=True)
    sub.add_argument("--hist", type=Path, default=Path("build/hist"))
    sub.add_argument("--lib", type=Path, default=None)
    sub.add_argument("--limits", type=Path, default=spec.LIMITS)
    sub.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    sub.add_argument("--run", choices=("ci", "proof"), default="ci", help="the Monte Carlo run of --against brute")

    sub = commands.add_parser("check", help="project checks")
    common(sub)
    sub.add_argument("what", choices=("paths", "sigma-space", "round-trip"))
    sub.add_argument("--lib", type=Path, default=None)
    sub.add_argument("--run", choices=("ci", "proof"), default="ci", help="the Monte Carlo run whose cells to check")
    sub.add_argument("--plan", action="store_true",
                     help="round-trip: the expected error of each constant from the brute runs, before the round trip")
    sub.add_argument("--limits", type=Path, default=spec.LIMITS)
    sub.add_argument("--pending", type=Path, default=Path("signoff/pending"))

    sub = commands.add_parser("fit", help="sigmas per row from the Monte Carlo samples")
    common(sub)
    sub.add_argument("--method", choices=("brute", "smos", "bpv"), required=True)
    sub.add_argument("--cells", action="append", default=[])
    sub.add_argument("--run", choices=("ci", "proof"), default=None, help="fit the cells of this Monte Carlo run")

    sub = commands.add_parser("pending", help="print signoff/pending, refuse accuracy rows and judge present rows")
    sub.add_argument("--file", type=Path, default=Path("signoff/pending"))
    sub.add_argument("--build", type=Path, default=Path("build"))

    sub = commands.add_parser("bench", help="score solver settings against a tight reference on a grid subset")
    common(sub)
    sub.add_argument("--config", type=Path, default=None)
    sub.add_argument("-o", "--output", type=Path, default=None)

    sub = commands.add_parser("probe", help="which instance parameters of the PSP model move the drain current")
    common(sub)

    sub = commands.add_parser("report", help="write build/report.md from the logs of make test")
    sub.add_argument("--corner", default="typ")
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--before", type=Path, default=None, help="stages.tsv of an earlier run to print beside")
    sub.add_argument("--proof", action="store_true", help="the report of make proof, from build/proof/")
    sub.add_argument("--output", type=Path, default=None,
                     help="the report's path (default BUILD/report.md); its figures are written beside it")

    sub = commands.add_parser("replay", help="the brute sigmas again with the next seed, and one sigma by finite "
                                             "differences")
    common(sub)
    sub.add_argument("--run", choices=("ci", "proof"), default="ci")
    sub.add_argument("--method", choices=("brute", "smos", "bpv"), default="brute",
                     help="bpv: its column against the brute replay by class median, and one sensitivity against a "
                          "central difference")
    sub.add_argument("--limits", type=Path, default=spec.LIMITS)
    sub.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command in ("sample", "lib", "fit"):
        try:
            args.cells = cell_list(args.cells)
        except (netlist.NetlistError, kit.KitError, OSError) as error:
            print(f"items {args.command}: {error}")
            return 2
    if args.command == "sample":
        from items import sample
        if args.n is None and args.seed is None and args.run is None:
            args.cells = args.cells or proof_cells()
        return sample.main(args)
    if args.command == "lib":
        return command_lib(args)
    if args.command == "fit":
        from items import fit
        if args.method not in fit.BUILT:
            print(f"items fit --method {args.method} is not built yet; it stands on signoff/pending as "
                  f"own:fit:{args.method}")
            return 2
        return fit.main(args)
    if args.command == "compare":
        return command_compare(args)
    if args.command == "check":
        return command_check(args)
    if args.command == "pending":
        from items import pending
        return pending.main(args)
    if args.command == "bench":
        from items import bench
        return bench.main(args)
    if args.command == "probe":
        from items import probe
        return probe.main(args)
    if args.command == "report":
        from items import report
        return report.main(args)
    if args.command == "replay":
        from items import replay
        return replay.main(args)
    parser().error(f"unknown command {args.command}")


if __name__ == "__main__":
    sys.exit(main())
