import argparse
import json
import re
import sys
from pathlib import Path

from .kits import (EXTRACTED, BuoytripError, InputError, KitError, cell_list, corner_folder, get_kit, input_file,
                   input_folder, pending_keys)


def known_kit(name):
    try:
        return get_kit(name)
    except KitError as error:
        raise InputError(f"--kit {name}: {error}") from None


def known_corner(kit, corner):
    if corner not in kit.liberty:
        raise InputError(f"--corner {corner}: kit {kit.name} has no corner {corner}; it has {', '.join(kit.liberty)}")
    return corner


def known_cell(kit, cell):
    from .characterize.netlist import NetlistError, plain_netlist

    try:
        plain_netlist(kit, cell)
    except NetlistError as error:
        raise InputError(f"--cell {cell}: {error}") from None
    return cell


def kit_cells(kit, variant=None, extracted=False, sample=False):
    """the cell list of a kit, of one of its variants, or of its extracted cells or their sample"""
    found = cell_list(kit.name)
    if variant is None and not extracted:
        if sample:
            raise InputError("--sample: only the extracted cells have a sample; give --extracted")
        return found
    if variant is not None and extracted:
        raise InputError("give --variant or --extracted, not both")
    try:
        return cell_list(kit.name, variant, extracted=extracted, sample=sample)
    except KitError as error:
        raise InputError(f"{'--extracted' if extracted else f'--variant {variant}'}: {error}") from None


def command_cells(arguments):
    found = kit_cells(get_kit(arguments.kit), arguments.variant, arguments.extracted, arguments.sample)
    if arguments.corners:
        print(" ".join(found.corners))
    else:
        print(" ".join(found.kit.full_name(cell) for cell in found.cells))


def header_argument(arguments, kit):
    """--header, or the header of --variant, or None for the kit's own"""
    if arguments.variant and arguments.header:
        raise InputError("give --header or --variant, not both")
    if arguments.extracted:
        if arguments.variant:
            raise InputError("give --variant or --extracted, not both")
        # the extracted cells must be the kit's: its [extracted] table says which, and the kit has a layout
        kit_cells(kit, extracted=True)
    if arguments.variant:
        return kit_cells(kit, arguments.variant).header
    if arguments.header:
        return input_file(arguments.header, "--header")
    return None


def command_characterize(arguments):
    from .characterize.cell import characterize

    # every argument is checked before the first ngspice run
    kit = known_kit(arguments.kit)
    header = header_argument(arguments, kit)
    known_corner(kit, arguments.corner)
    known_cell(kit, arguments.cell)

    folder = corner_folder(arguments.corner, arguments.variant, arguments.extracted)
    out_dir = Path(arguments.out or Path(arguments.build) / "cells" / kit.name / folder)
    summary = characterize(
        kit.name, arguments.corner, arguments.cell, arguments.build, arguments.cache, out_dir, header,
        variant=arguments.variant, extracted=arguments.extracted,
    )
    state = "passes" if summary["passes"] else "MISSES"
    print(
        f"{summary['cell']} {folder}: {summary['transients']} transients, "
        f"{summary['sessions']} ngspice sessions ({summary['cached_sessions']} cached), "
        f"{summary['ngspice_cpu_s']} s ngspice CPU, off-grid check {state}"
    )
    for arc in summary["arcs"]:
        print(
            f"  {arc['related_pin']}->{arc['pin']} {arc['timing_sense']}: {arc['states']} states, "
            f"grid {len(arc['index_1'])}x{len(arc['index_2'])}, "
            f"worst off-grid {arc['worst_table']} ({arc['worst_when']}) {arc['worst_error_ps']:+.3f} ps ({arc['worst_error_pct']:+.2f} %) "
            f"at slew {arc['worst_slew']:g} load {arc['worst_load']:g}, allowed {arc['worst_allowance_ps']:.3f} ps"
        )


_INDEX = re.compile(r"index_1\s*\(\s*\"([^\"]*)\"\s*\)\s*;\s*index_2\s*\(\s*\"([^\"]*)\"\s*\)")


def template_sizes(texts):
    sizes = set()
    for text in texts:
        for first, second in _INDEX.findall(text):
            sizes.add((len(first.split(",")), len(second.split(","))))
    return sorted(sizes)


def command_merge(arguments):
    from .liberty.header import read_header
    from .liberty.writer import write_footer, write_header, write_library

    kit = known_kit(arguments.kit)
    header_path = header_argument(arguments, kit)
    known_corner(kit, arguments.corner)
    cell_dir = Path(input_folder(arguments.cells, "--cells"))
    header = read_header(header_path or kit.liberty_path(arguments.corner))
    names = [kit.full_name(cell) for cell in arguments.cell]
    texts, left_out = [], []
    for name in names:
        lib = cell_dir / f"{name}.lib"
        miss = cell_dir / f"{name}.miss"
        if lib.is_file():
            texts.append(lib.read_text())
        elif miss.is_file():
            left_out.append(miss.read_text().strip())
        else:
            raise InputError(f"{name}: neither {lib} nor {miss} exists")

    voltage_map = None
    if not header.voltage_map:
        voltage_map = {
            port: header.oc_voltage if role in ("power", "nwell") else 0.0 for port, role in kit.supplies.items()
        }
    name = kit.library_name(arguments.corner, arguments.variant, arguments.extracted)
    text = write_header(header, template_sizes(texts), name, voltage_map=voltage_map)
    out = Path(arguments.out)
    note = "/* generated by buoytrip merge from the project's own ngspice runs (make models); make samples copies it to liberty/ */\n"
    write_library(note + text + "".join(texts) + write_footer(), out)
    for line in left_out:
        print(f"left out of {out.name}: {line}")
    print(f"{out}: {len(texts)} cells")


def command_misses(arguments):
    """every cell left out of a library must stand on the pending list, and no other cell may"""
    input_folder(arguments.build, "--build")
    keys = pending_keys(arguments.pending)
    summaries = sorted(Path(arguments.build).glob("cells/*/*/*.json"))
    if not summaries:
        raise InputError(f"no cell summary under {arguments.build}/cells, so nothing can be checked")
    failures = []
    for summary_path in summaries:
        summary, kit = read_summary(summary_path)
        # an extracted cell is judged by hd_extracted or, after make models, hd_extracted_all: one row serves both
        extracted = summary.get("netlist", "plain") == EXTRACTED
        name = kit.signoff_name(summary.get("variant"), extracted) + ("*" if extracted else "")
        key = f"{name}:liberty:{summary['cell']}/{summary['corner']}/present"
        listed = key in keys
        if not summary["passes"] and not listed:
            failures.append(f"{summary['cell']} misses the off-grid bound and is not listed as {key}")
        if summary["passes"] and listed:
            failures.append(f"{summary['cell']} passes but {key} still stands in {arguments.pending}")
    for line in failures:
        print(line)
    if failures:
        raise SystemExit(1)
    print("every left-out cell is listed, and every listed cell is left out")


def read_summary(path):
    """the summary that characterize wrote for one cell, and its kit"""
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    if not isinstance(summary, dict):
        raise InputError(f"{path}: not a cell summary")
    missing = [key for key in ("kit", "cell", "corner", "passes") if key not in summary]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    try:
        return summary, get_kit(summary["kit"])
    except KitError as error:
        raise InputError(f"{path}: {error}") from None


def command_capcheck(arguments):
    from .characterize.capacitance import TOLERANCE_PCT, CapacitanceError, check

    kit = known_kit(arguments.kit)
    known_corner(kit, arguments.corner)
    known_cell(kit, arguments.cell)
    input_file(arguments.library, "--library")

    report = Path(arguments.build) / "capacitance" / f"{arguments.kit}__{arguments.cell}__{arguments.pin}.csv"
    try:
        cell, rows, runs, passes = check(
            arguments.kit, arguments.corner, arguments.cell, arguments.pin, arguments.library,
            arguments.build, arguments.cache, report=report,
        )
    except CapacitanceError as error:
        raise SystemExit(f"capcheck FAILS: {error}") from None
    for row, run in zip(rows, runs):
        print(
            f"{cell} {arguments.pin} {row.edge}_capacitance: written {row.written:.6g}, constant-current drive "
            f"{row.second:.6g} ({run.current:.4g} A for {run.duration * 1e9:.4g} ns, output {run.distance * 1e3:.3g} mV "
            f"from its rail), {row.error_pct:+.2f} % (allowed {TOLERANCE_PCT:g} %) "
            f"{'passes' if row.passes(TOLERANCE_PCT) else 'FAILS'}"
        )
    if not passes:
        raise SystemExit(1)


def command_capsplit(arguments):
    from .characterize.capacitance import SPLIT_PCT, library_splits, split_findings

    # every library is read before the first line is printed, because an unreadable one ends the command
    for library in arguments.library:
        input_file(library, "--library")
    splits = {library: library_splits(library)[0] for library in arguments.library}

    rows = []
    for library, found in splits.items():
        name = Path(library).name
        for row in found:
            print(
                f"{name} {row.cell} {row.pin}: rise {row.rise:.6g}, fall {row.fall:.6g}, split {row.split_pct:.3f} % "
                f"of {row.mean:.6g} (allowed {SPLIT_PCT:g} %) {'passes' if row.passes(SPLIT_PCT) else 'misses'}"
            )
        rows += found
    findings = split_findings(rows, pending_keys(arguments.pending))
    for line in findings:
        print(f"capsplit FAILS: {line}")
    if findings:
        raise SystemExit(1)
    print("every pin that misses the split is listed, and every listed pin misses")


def command_mapcheck(arguments):
    from .views.mapping import MappingError, map_design

    library, design = Path(arguments.library), Path(arguments.design)
    run_dir = Path(arguments.build) / "mapping" / library.stem / arguments.top
    try:
        result = map_design(library, design, arguments.top, run_dir)
    except MappingError as error:
        raise SystemExit(f"mapcheck FAILS: {error}") from None
    print(
        f"{design.name} onto {library.name}: {sum(result.counts.values())} cells, "
        f"equal to the design on {result.equivalences} matched signals (yosys {result.map_seconds:.2f} s mapping, "
        f"{result.proof_seconds:.2f} s proof)"
    )
    width = max(len(name) for name in [*result.counts, "cell"])
    print(f"  {'cell':<{width}}  count")
    for name, count in result.counts.items():
        print(f"  {name:<{width}}  {count:>5}")


def command_verilog(arguments):
    from .views.verilog import VerilogError, compile_check, write_verilog

    try:
        count = write_verilog(arguments.library, arguments.out)
        compile_check(arguments.out)
    except VerilogError as error:
        raise SystemExit(f"verilog FAILS: {error}") from None
    print(f"{arguments.out}: {count} module{'s' * (count != 1)} from {Path(arguments.library).name}, compiled by iverilog -gspecify")


def delegated(command):
    """the main function of a subcommand with options of its own"""
    if command == "chains":
        from .paths.chain_check import main
    elif command == "rings":
        from .paths.ring_check import main
    elif command == "correlate":
        from .paths.correlate import main
    elif command == "sdf":
        from .views.sdf_check import main
    elif command == "caseanalysis":
        from .characterize.caseanalysis import main
    elif command == "datasheet":
        from .views.datasheet import main
    elif command == "shift":
        from .views.shift import main
    else:
        return None
    return main


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    run = delegated(argv[0]) if argv else None
    if run:
        status = one_line(argv[0], run, argv[1:])
        if status:
            raise SystemExit(status)
        return None
    arguments = command_parser().parse_args(argv)
    return one_line(arguments.command, arguments.run, arguments)


def one_line(command, run, arguments):
    """run a subcommand, which a project error or an unreadable file ends with one line and status 1"""
    try:
        return run(arguments)
    except BuoytripError as error:
        raise SystemExit(f"buoytrip {command}: {error}") from None
    except OSError as error:
        if error.filename is not None and error.strerror:
            raise SystemExit(f"buoytrip {command}: {error.filename}: {error.strerror}") from None
        raise SystemExit(f"buoytrip {command}: {error}") from None


def command_parser():
    parser = argparse.ArgumentParser(prog="buoytrip")
    sub = parser.add_subparsers(dest="command", required=True)

    cells = sub.add_parser("cells", help="the cells of a kit, or its corners, as make takes them")
    cells.add_argument("kit")
    cells.add_argument("--corners", action="store_true")
    cells.add_argument("--variant", help="the cells of a variant of the kit's cell list")
    cells.add_argument("--extracted", action="store_true", help="the cells characterised on extracted netlists")
    cells.add_argument("--sample", action="store_true", help="with --extracted: CI's fixed sample of them")
    cells.set_defaults(run=command_cells)

    characterize = sub.add_parser("characterize", help="one cell of a kit at one corner in ngspice, written as Liberty")
    characterize.add_argument("--kit", required=True)
    characterize.add_argument("--corner", required=True)
    characterize.add_argument("--cell", required=True)
    characterize.add_argument("--header", help="Liberty file whose header gives the trip points (default: the kit's)")
    characterize.add_argument("--variant", help="a variant of the kit's cell list, whose header gives the trip points")
    characterize.add_argument("--extracted", action="store_true",
                              help="characterise the netlist that Magic extracts from the kit's GDS")
    characterize.add_argument("--build", default="build")
    characterize.add_argument("--cache", default="build/cache")
    characterize.add_argument("--out")
    characterize.set_defaults(run=command_characterize)

    merge = sub.add_parser("merge", help="per-cell Liberty files under one header, as one library")
    merge.add_argument("--kit", required=True)
    merge.add_argument("--corner", required=True)
    merge.add_argument("--header")
    merge.add_argument("--variant", help="a variant of the kit's cell list: its header, and a library name that says so")
    merge.add_argument("--extracted", action="store_true", help="the library of extracted netlists, named so")
    merge.add_argument("--cells", required=True, help="folder of per-cell Liberty files")
    merge.add_argument("--out", required=True)
    merge.add_argument("cell", nargs="+")
    merge.set_defaults(run=command_merge)

    misses = sub.add_parser("misses", help="cells left out of a library against the pending list")
    misses.add_argument("--build", default="build")
    misses.add_argument("--pending", default="signoff/pending")
    misses.set_defaults(run=command_misses)

    capcheck = sub.add_parser("capcheck", help="pin capacitance of a written library against a constant-current drive")
    for name in ("--kit", "--corner", "--cell", "--pin", "--library"):
        capcheck.add_argument(name, required=True)
    capcheck.add_argument("--build", default="build")
    capcheck.add_argument("--cache", default="build/cache")
    capcheck.set_defaults(run=command_capcheck)

    capsplit = sub.add_parser("capsplit", help="rise against fall capacitance of every input pin of written libraries")
    capsplit.add_argument("--library", required=True, nargs="+")
    capsplit.add_argument("--pending", default="signoff/pending")
    capsplit.set_defaults(run=command_capsplit)

    # chains has options of its own (python3 -m buoytrip chains --help)
    sub.add_parser("chains", add_help=False, help="mixed chains: OpenSTA and the extension against ngspice")
    sub.add_parser("sdf", add_help=False, help="folded SDF of every chain, read back by OpenSTA and run in Icarus")
    sub.add_parser("rings", add_help=False, help="ring periods from report_dcalc against write_path_spice and the closed ring")
    sub.add_parser("correlate", add_help=False, help="measured ring frequencies against the predicted periods")
    sub.add_parser("caseanalysis", add_help=False, help="OpenSTA's choice of conditional groups on a written sg13g2 library")
    sub.add_parser("datasheet", add_help=False, help="a PDF and PNG datasheet for every cell of written libraries")
    sub.add_parser("shift", add_help=False, help="one delay per arc of a plain library against its extracted one")

    mapcheck = sub.add_parser("mapcheck", help="yosys mapping of a design onto a written library, proven equal")
    mapcheck.add_argument("--library", required=True)
    mapcheck.add_argument("--design", required=True)
    mapcheck.add_argument("--top", required=True)
    mapcheck.add_argument("--build", default="build")
    mapcheck.set_defaults(run=command_mapcheck)

    verilog = sub.add_parser("verilog", help="a Verilog model with a specify block for each cell of a written library")
    verilog.add_argument("--library", required=True)
    verilog.add_argument("--out", required=True)
    verilog.set_defaults(run=command_verilog)

    return parser


if __name__ == "__main__":
    sys.exit(main())
