import argparse
import os
import resource
import sys
import time
from pathlib import Path

from lynx import (__version__, captable, energy, kit, latch_calibrate, latch_design, latch_model, latch_size, lookup,
                  netlist, ngspice, noise, noise_bench, noise_check, offsets, predict, rate, tables)


def netlist_command(arguments: argparse.Namespace) -> int:
    out = Path(arguments.out) if arguments.out else None
    if arguments.design:
        # a point other than the cell's own, whose views go beside it unless --out says otherwise
        source = Path(arguments.design)
        folder = out or source.parent
        for path in netlist.write_point(netlist.load_design(source), source, arguments.cell, folder):
            print((folder / path).as_posix())
        return 0
    for path in netlist.write(arguments.cell, Path(arguments.root), out=out):
        print(path.as_posix())
    return 0


def show(text: str, report: str | None) -> None:
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(text)
    print(text, end="")


def energy_command(arguments: argparse.Namespace) -> int:
    loads = {}
    for item in arguments.load:
        node, equals, text = item.partition("=")
        if not equals or not node:
            raise energy.EnergyError(f"a load is NODE=VALUE, not {item!r}")
        loads[node] = energy.value(text, "--load")
    wiring, devices = energy.read_netlist(Path(arguments.netlist))
    charges = energy.read_charges(Path(arguments.design))
    rows, hand = energy.hand_sum(wiring, devices, charges, loads, arguments.vdd)
    bench = energy.read_bench(Path(arguments.values), arguments.corner)
    ok, ratio = energy.judge(hand, bench)
    text = energy.report(rows, hand, bench, ratio, ok, arguments.run, arguments.vdd)
    show(text, arguments.report)
    return 0 if ok else 1


def captable_command(arguments: argparse.Namespace) -> int:
    try:
        text = captable.run(Path(arguments.netlist), Path(arguments.design), with_offset=not arguments.no_offset)
    except captable.CaptableError as error:
        print(f"lynx: {error}", file=sys.stderr)
        return 1
    show(text, arguments.report)
    return 0


def offsets_command(arguments: argparse.Namespace) -> int:
    ok = True
    try:
        if arguments.method == "ramp":
            text = offsets.ramp(Path(arguments.schematic), Path(arguments.extracted), arguments.run)
        elif arguments.method == "compare":
            text, ok = offsets.compare(Path(arguments.ramp), Path(arguments.bisection), arguments.corner)
        else:
            corners = tuple(corner for corner in arguments.corner.split(",") if corner)
            text = offsets.mc(Path(arguments.values), arguments.run, corners)
    except offsets.OffsetsError as error:
        print(f"lynx: {error}", file=sys.stderr)
        return 1
    show(text, arguments.report)
    return 0 if ok else 1


def noise_command(arguments: argparse.Namespace) -> int:
    tables_folder = Path(arguments.levels_from_tables) if arguments.levels_from_tables else None
    return noise_bench.run(Path(arguments.design), Path(arguments.benches), tables_folder)


def noise_check_command(arguments: argparse.Namespace) -> int:
    ok, text = noise_check.check(noise_bench.STEP, Path(arguments.build))
    show(text, arguments.report)
    return 0 if ok else 1


def rate_command(arguments: argparse.Namespace) -> int:
    netlist_path = Path(arguments.netlist)
    for noise in (False, True):
        one = rate.measure(netlist_path, 1, noise, arguments.noise_step)
        many = rate.measure(netlist_path, arguments.cycles, noise, arguments.noise_step)
        per_cycle, start = rate.split(one, many, arguments.cycles)
        label = f"with {arguments.noise_step} trnoise" if noise else "without noise"
        print(f"{label}: {per_cycle:.3f} CPU s per clock cycle ({per_cycle / rate.PERIOD_NS:.3f} per simulated ns), "
              f"{start:.2f} CPU s to start a run (runs of 1 and {arguments.cycles} cycles at tt)")
    return 0


def size_command(arguments: argparse.Namespace) -> int:
    if not arguments.predict:
        return search_command(arguments)
    try:
        point = latch_model.read_point(arguments.predict)
        wiring = (latch_model.read_wiring(Path(arguments.netlist)) if arguments.netlist
                  else latch_model.floorplan_wiring(point))
        if arguments.bench:
            for line in latch_model.bench(point, Path(arguments.tables), arguments.bench, wiring):
                print(line)
            return 0
        calibration = None if arguments.physical else latch_calibrate.load(Path(arguments.calibration))[0]
        predictions = latch_model.predict(point, lookup.Tables(arguments.tables), wiring=wiring,
                                          calibration=calibration)
    except (lookup.TableError, latch_calibrate.CalibrationError) as error:
        raise latch_model.ModelError(str(error)) from None
    show(latch_model.report(predictions, arguments.predict, arguments.netlist or (wiring and "the floor plan"),
                             calibration and f"{arguments.calibration} ({calibration.run})"), arguments.report)
    return 0


def search_command(arguments: argparse.Namespace) -> int:
    out = Path(arguments.out)
    kit.clear_output(out)
    start = time.monotonic()
    try:
        result = latch_size.run(Path(arguments.tables), Path(arguments.limits), Path(arguments.margins),
                                Path(arguments.seed), calibration_path=Path(arguments.calibration),
                                accept_folder=Path(arguments.accept_folder), cores=arguments.cores)
    except (latch_size.SizeError, lookup.TableError, latch_design.LatchDesignError,
            latch_calibrate.CalibrationError) as error:
        raise latch_model.ModelError(str(error)) from None
    for line in latch_size.summary(result):
        print(line)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"search and acceptance runs: {time.monotonic() - start:.0f} s wall, "
          f"{sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.1f} CPU min, {arguments.cores} cores")
    if not result.meets and not arguments.best:
        print(f"lynx: no point meets every row with its margins; {result.binding} binds, so nothing is written "
              f"(--best writes the best point found, marked as missing it)", file=sys.stderr)
        return 1
    built = latch_size.design_point(result, Path(arguments.tables), Path(arguments.margins))
    title = "Sense latch design point, written by lynx size latch; run it again rather than edit this file"
    latch_design.write(built, out, title)
    print(out.as_posix())

    # the schematic and benches of the point go beside it
    for path in netlist.write_point(built, out, built["design"]["cell"], out.parent):
        print((out.parent / path).as_posix())
    return 0 if result.meets else 1


def tables_command(arguments: argparse.Namespace) -> int:
    generated_by = "lynx tables" + (" --reduced" if arguments.reduced else "")
    try:
        done, seconds = tables.timed_build(
            devices=arguments.devices,
            corners=arguments.corners,
            temperatures=arguments.temperatures,
            lengths=arguments.lengths,
            reduced=arguments.reduced,
            kit_name=arguments.kit,
            build_folder=Path(arguments.build),
            workers=arguments.workers,
            generated_by=generated_by,
        )
    except tables.TablesError as error:
        print(f"lynx: {error}", file=sys.stderr)
        return 1
    for result in done.results:
        print(result.path.as_posix())
    for path in done.tc_paths:
        print(path.as_posix())
    for note in done.notes:
        print(note, file=sys.stderr)
    if arguments.bench:
        for line in tables.bench_lines(done, seconds, arguments.workers or ngspice.cores()):
            print(line)
    return 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="lynx", description="Analog sizing on IHP SG13G2")
    top.add_argument("--version", action="version", version=f"lynx {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    views = commands.add_parser("netlist", help="write a cell's schematic and benches from its design point")
    views.add_argument("cell", help="cell name, read from designs/CELL.toml")
    views.add_argument("--root", default=".", help="project root (default: the current folder)")
    views.add_argument("--out", help="folder for the views (default: the project root, where they are committed)")
    views.add_argument("--design", help="render this design point of the cell instead, its views beside it")
    views.set_defaults(handler=netlist_command)

    check = commands.add_parser("energy", help="compare the energy bench with C VDD squared over the switching nodes")
    check.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    check.add_argument("--values", required=True, help="values.csv of the signoff run that measured energy_fj")
    check.add_argument("--design", required=True, help="design point with the [energy] charges table")
    check.add_argument("--corner", default="tt")
    check.add_argument("--vdd", type=float, default=1.2)
    check.add_argument("--load", action="append", default=[], help="bench load as NODE=VALUE, for example q=10f")
    check.add_argument("--run", required=True, help="the run that made the values, for the report")
    check.add_argument("--report", help="write the table here as well")
    check.set_defaults(handler=energy_command)

    table = commands.add_parser("captable", help="pairwise p/n coupling capacitance of the extracted sense latch")
    table.add_argument("--netlist", required=True, help="extracted netlist of sense_latch")
    table.add_argument("--design", required=True, help="design point with the [names] and [mirror] tables")
    table.add_argument("--report", help="write the Markdown report here as well")
    table.add_argument("--no-offset", action="store_true", help="skip the ngspice operating points of the implied offset")
    table.set_defaults(handler=captable_command)

    report = commands.add_parser("offsets", help="offset reports from the run folders of signoff sim")
    methods = report.add_subparsers(dest="method", required=True)

    slow = methods.add_parser("ramp", help="schematic and extracted slow-ramp offsets at every corner")
    slow.add_argument("--schematic", required=True, help="--out folder of signoff sim offset_ramp --schematic")
    slow.add_argument("--extracted", required=True, help="--out folder of signoff sim offset_ramp")
    slow.add_argument("--run", required=True, help="the run that made the figures, for the report")
    slow.add_argument("--report", required=True, help="write the Markdown report here as well")

    both = methods.add_parser("compare", help="ramp against bisection on the same mismatch samples")
    both.add_argument("--ramp", required=True, help="--out folder of signoff sim offset_ramp --samples N")
    both.add_argument("--bisection", required=True, help="--out folder of signoff sim offset_mc --samples N")
    both.add_argument("--corner", default="tt")
    both.add_argument("--report", help="write the table here as well")

    spread = methods.add_parser("mc", help="sigma and mean of the bisection offset over the mismatch samples")
    spread.add_argument("--values", required=True, help="--out folder of signoff sim offset_mc --samples N")
    spread.add_argument("--run", required=True, help="the run that made the figures, for the report")
    spread.add_argument("--report", required=True, help="write the Markdown report here as well")
    spread.add_argument("--corner", default=",".join(offsets.CORNERS), help="corners with commas between them")

    report.set_defaults(handler=offsets_command)

    bench = commands.add_parser("noise", help="the noise bench at one corner, run by signoff as a command bench")
    bench.add_argument("--design", default=str(noise_bench.DESIGN), help="design point of the latch")
    bench.add_argument("--benches", default=str(noise_bench.BENCHES), help="folder of the latch's generated benches")
    bench.add_argument("--levels-from-tables", metavar="TABLES", help="place the levels with the integration time "
                       "of the latch models from these tables, for a schematic, which has no node capacitance")
    bench.set_defaults(handler=noise_command)

    static = commands.add_parser("noise-check", help="the noise bench's trnoise source on an RC against .noise")
    static.add_argument("--build", default=str(kit.BUILD), help="folder for the run folders (default: build)")
    static.add_argument("--report", help="write the report here as well")
    static.set_defaults(handler=noise_check_command)

    timing = commands.add_parser("rate", help="CPU time per clock cycle of the extracted latch at tt")
    timing.add_argument("--netlist", required=True, help="extracted netlist of sense_latch")
    timing.add_argument("--cycles", type=int, default=20)
    timing.add_argument("--noise-step", default=rate.NOISE_STEP, help="time step of the trnoise source")
    timing.set_defaults(handler=rate_command)

    size = commands.add_parser("size", help="size a block from the device tables")
    size.add_argument("block", choices=("latch",))
    size.add_argument("--predict", metavar="DESIGN", help="predict every figure of this design point at every corner")
    size.add_argument("--tables", default=str(kit.BUILD / tables.TABLES), help="folder of the device tables")
    size.add_argument("--netlist", help="extracted netlist whose wiring capacitance is added to each net")
    size.add_argument("--report", help="write the tables here as well")
    size.add_argument("--out", default="designs/sense_latch.toml", help="design point the search writes")
    size.add_argument("--best", action="store_true", help="write the best point even where it misses a row")
    size.add_argument("--limits", default=str(latch_size.LIMITS), help="the specification's limits")
    size.add_argument("--margins", default=str(latch_size.MARGINS), help="measured margins of each figure")
    size.add_argument("--seed", default=str(latch_size.SEED), help="sizes of the roles the search does not vary")
    size.add_argument("--calibration", default=str(latch_size.CALIBRATION), help="factors on the models' parts")
    size.add_argument("--physical", action="store_true", help="predict with the physical models alone, uncalibrated")
    size.add_argument("--accept-folder", default=str(latch_size.ACCEPT_FOLDER),
                      help="run folders of the acceptance runs")
    size.add_argument("--cores", type=int, default=os.cpu_count() or 1,
                      help="structures searched side by side (default: one per core)")
    size.add_argument("--bench", type=int, metavar="N", help="print the time to load the tables and to predict "
                      "the design point N times, in place of the report")
    size.set_defaults(handler=size_command)

    sweep = commands.add_parser("tables", help="device tables from ngspice sweeps of the kit models, in build/tables")
    sweep.add_argument("--devices", nargs="+", metavar="DEVICE", help=f"default: {' '.join(tables.DEVICES)}")
    sweep.add_argument("--corners", nargs="+", metavar="CORNER", help="kit sections such as mos_tt or res_wcs (default: all)")
    sweep.add_argument("--temperatures", nargs="+", type=float, metavar="C", help="default: -40 27 125")
    sweep.add_argument("--lengths", nargs="+", type=float, metavar="UM", help="MOS lengths in um (default: 13 from 0.13 to 2)")
    sweep.add_argument("--reduced", action="store_true", help="small grid at mos_tt, hbt_typ and res_typ and 27 C")
    sweep.add_argument("--bench", action="store_true", help="print decks, points, wall time and peak memory")
    sweep.add_argument("--kit", default=kit.KIT)
    sweep.add_argument("--build", default=str(kit.BUILD), help="folder for runs/ and tables/ (default: build)")
    sweep.add_argument("--workers", type=int, help="parallel ngspice runs (default: one per core)")
    sweep.set_defaults(handler=tables_command)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        # the report of an earlier run goes first, so a run that fails leaves none
        kit.clear_output(getattr(arguments, "report", None))
        return arguments.handler(arguments)
    except (netlist.NetlistError, energy.EnergyError, rate.RateError, kit.KitError, ngspice.SimulationError,
            noise.NoiseError, noise_check.NoiseCheckError, predict.PredictError, latch_model.ModelError) as error:
        print(f"lynx: {error}", file=sys.stderr)
        return 1
