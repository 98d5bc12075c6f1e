import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kit_cells(kit_name):
    from .kits import get_kit

    kit = get_kit(kit_name)
    path = ROOT / "cells" / f"{kit.name}.toml"
    if not path.is_file():
        raise SystemExit(f"no cell list {path}")
    data = tomllib.loads(path.read_text())
    return kit, data["corners"], data["cells"]


def command_cells(arguments):
    kit, corners, cells = kit_cells(arguments.kit)
    if arguments.corners:
        print(" ".join(corners))
    else:
        print(" ".join(kit.full_name(cell) for cell in cells))


def command_characterize(arguments):
    from .cell import characterize
    from .kits import get_kit

    kit = get_kit(arguments.kit)
    out_dir = Path(arguments.out or Path(arguments.build) / "cells" / kit.name / arguments.corner)
    summary = characterize(
        kit.name, arguments.corner, arguments.cell, arguments.build, arguments.cache, out_dir, arguments.header
    )
    state = "passes" if summary["passes"] else "MISSES"
    print(
        f"{summary['cell']} {arguments.corner}: {summary['transients']} transients, "
        f"{summary['sessions']} ngspice sessions ({summary['cached_sessions']} cached), "
        f"{summary['ngspice_cpu_s']} s ngspice CPU, off-grid check {state}"
    )
    for arc in summary["arcs"]:
        print(
            f"  {arc['related_pin']}->{arc['pin']} {arc['timing_sense']}: grid {len(arc['index_1'])}x{len(arc['index_2'])}, "
            f"worst off-grid {arc['worst_table']} {arc['worst_error_ps']:+.3f} ps ({arc['worst_error_pct']:+.2f} %) "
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
    from .header import read_header
    from .kits import get_kit
    from .liberty import write_footer, write_header

    kit = get_kit(arguments.kit)
    header = read_header(arguments.header or kit.liberty_path(arguments.corner))
    cell_dir = Path(arguments.cells)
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
            raise SystemExit(f"{name}: neither {lib} nor {miss} exists")

    voltage_map = None
    if not header.voltage_map:
        voltage_map = {
            port: header.oc_voltage if role in ("power", "nwell") else 0.0 for port, role in kit.supplies.items()
        }
    text = write_header(header, template_sizes(texts), kit.library_name(arguments.corner), voltage_map=voltage_map)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "".join(texts) + write_footer())
    for line in left_out:
        print(f"left out of {out.name}: {line}")
    print(f"{out}: {len(texts)} cells")


def command_misses(arguments):
    """every cell left out of a library must stand on the pending list, and no other cell may"""
    pending = Path(arguments.pending).read_text().splitlines() if Path(arguments.pending).is_file() else []
    keys = [line.split()[0] for line in pending if line.strip() and not line.startswith("#")]
    failures = []
    for summary_path in sorted(Path(arguments.build).glob("cells/*/*/*.json")):
        summary = json.loads(summary_path.read_text())
        from .kits import get_kit

        kit = get_kit(summary["kit"])
        key = f"{kit.short}:liberty:{summary['cell']}/{summary['corner']}/present"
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="buoytrip")
    sub = parser.add_subparsers(dest="command", required=True)

    cells = sub.add_parser("cells")
    cells.add_argument("kit")
    cells.add_argument("--corners", action="store_true")
    cells.set_defaults(run=command_cells)

    characterize = sub.add_parser("characterize")
    characterize.add_argument("--kit", required=True)
    characterize.add_argument("--corner", required=True)
    characterize.add_argument("--cell", required=True)
    characterize.add_argument("--header", help="Liberty file whose header gives the trip points (default: the kit's)")
    characterize.add_argument("--build", default="build")
    characterize.add_argument("--cache", default="build/cache")
    characterize.add_argument("--out")
    characterize.set_defaults(run=command_characterize)

    merge = sub.add_parser("merge")
    merge.add_argument("--kit", required=True)
    merge.add_argument("--corner", required=True)
    merge.add_argument("--header")
    merge.add_argument("--cells", required=True, help="folder of per-cell Liberty files")
    merge.add_argument("--out", required=True)
    merge.add_argument("cell", nargs="+")
    merge.set_defaults(run=command_merge)

    misses = sub.add_parser("misses")
    misses.add_argument("--build", default="build")
    misses.add_argument("--pending", default="signoff/pending")
    misses.set_defaults(run=command_misses)

    arguments = parser.parse_args(argv)
    arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
