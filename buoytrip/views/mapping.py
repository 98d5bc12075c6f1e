import json
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ..kits import ROOT, BuoytripError
from ..liberty.reader import LibertyError, parse, read_text

SCRIPTS = ROOT / "yosys"
YOSYS = "yosys"
TIMEOUT_S = 300.0

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
# abc prints the reason for a library it cannot use without the ABC prefix
_ABC_ERROR = re.compile(r"^(ABC: .*\berror\b|.*cannot be used)", re.IGNORECASE)
_PASS = re.compile(r"^\d+\. Executing (\S+)", re.MULTILINE)
_EQUIV_FOUND = re.compile(r"^Found (\d+) \$equiv cells in ", re.MULTILINE)
_EQUIV_COUNTS = re.compile(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.", re.MULTILINE)
_EQUIV_PROVEN = "Equivalence successfully proven!"


class MappingError(BuoytripError):
    pass


@dataclass
class Mapping:
    library: Path
    design: Path
    top: str
    netlist: Path
    counts: dict = field(default_factory=dict)
    equivalences: int = 0
    map_seconds: float = 0.0
    proof_seconds: float = 0.0


def label(library, design):
    return f"{Path(design).name} onto {Path(library).name}"


def _quoted(path, what, where):
    path = Path(path).resolve()
    if any(character in str(path) for character in '"\n'):
        raise MappingError(f"{where}: the {what} path {path} holds a quote or a line break, which a yosys script cannot carry")
    return str(path)


def library_cells(library, where):
    try:
        text = read_text(library)
    except FileNotFoundError:
        raise MappingError(f"{where}: library {library} does not exist") from None
    try:
        group = parse(text, str(library))
    except LibertyError as error:
        raise MappingError(f"{where}: library {library} is not valid Liberty ({error})") from None
    cells = {cell.name for cell in group.find_all("cell")}
    if not cells:
        raise MappingError(f"{where}: library {library} holds no cell")
    return cells


def render(name, **values):
    return Template((SCRIPTS / f"{name}.ys").read_text()).substitute(values)


def run_yosys(script, name, run_dir, where):
    """(seconds, log and console text) of one yosys run, which raises on any error line, exit status or missing log"""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    script_path = run_dir / f"{name}.ys"
    log_path = run_dir / f"{name}.log"
    script_path.write_text(script)
    log_path.unlink(missing_ok=True)

    # temporary folders go to the run folder, because abc leaves them behind when it fails
    temporary = (run_dir / "tmp").resolve()
    shutil.rmtree(temporary, ignore_errors=True)
    temporary.mkdir()

    # yosys 0.69 and its abc process wait on each other for ever when TERM is unset or dumb, as in CI
    environment = dict(os.environ, TMPDIR=str(temporary), TERM="xterm")

    start = time.monotonic()
    try:
        result = subprocess.run(
            [YOSYS, "-q", "-l", log_path.name, "-s", script_path.name],
            cwd=run_dir,
            capture_output=True,
            text=True,
            env=environment,
            stdin=subprocess.DEVNULL,
            timeout=TIMEOUT_S,
        )
    except FileNotFoundError:
        raise MappingError(f"{where}: {YOSYS} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"{where}: yosys {name} did not finish within {TIMEOUT_S:g} s ({log_path})") from None
    seconds = time.monotonic() - start

    if not log_path.is_file():
        raise MappingError(f"{where}: yosys {name} wrote no log (exit {result.returncode}): {result.stderr.strip()[:300]}")
    log = log_path.read_text(errors="replace")
    output = log + "\n" + result.stdout + "\n" + result.stderr
    errors = [line.strip() for line in output.splitlines() if line.startswith("ERROR") or _ABC_ERROR.match(line)]
    if result.returncode != 0 or errors:
        reasons = "; ".join(dict.fromkeys(errors)) or "no error line"
        raise MappingError(
            f"{where}: yosys {name} failed in {failing_pass(log)} (exit {result.returncode}): {reasons} ({log_path})"
        )
    return seconds, output


def failing_pass(log):
    """the last top-level pass that the log opened before its first error"""
    end = log.find("\nERROR")
    passes = _PASS.findall(log if end < 0 else log[:end])
    return passes[-1] if passes else "an unknown pass"


def netlist_counts(netlist_json, cells, top, where):
    """instances per cell type of the mapped top module, every one of them a cell of the library"""
    try:
        modules = json.loads(Path(netlist_json).read_text())["modules"]
    except FileNotFoundError:
        raise MappingError(f"{where}: yosys wrote no netlist {netlist_json}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"{where}: {netlist_json} is not a yosys JSON netlist ({error})") from None
    if top not in modules:
        raise MappingError(f"{where}: {netlist_json} has no module {top}")

    counts, foreign = Counter(), []
    for module_name, module in modules.items():
        if module.get("attributes", {}).get("blackbox"):
            continue
        for instance, cell in module.get("cells", {}).items():
            if cell["type"] in cells:
                counts[cell["type"]] += 1
            else:
                foreign.append(f"{instance} ({cell['type']}) in {module_name}")
    if foreign:
        raise MappingError(f"{where}: the mapped netlist holds cells that are not in the library: {', '.join(foreign)}")
    return dict(sorted(counts.items()))


def judge_proof(output, where):
    """number of proven $equiv cells, from the equiv_status lines of the log"""
    found = _EQUIV_FOUND.findall(output)
    counts = _EQUIV_COUNTS.findall(output)
    if len(found) != 1 or len(counts) != 1:
        raise MappingError(f"{where}: the log holds {len(found)} equiv_status reports where exactly one is expected")
    total, (proven, unproven) = int(found[0]), map(int, counts[0])
    if total == 0:
        raise MappingError(f"{where}: no signal of the design was matched in the mapped netlist, so nothing is proven")
    if unproven or proven != total or _EQUIV_PROVEN not in output:
        raise MappingError(f"{where}: {unproven} of {total} equivalences are unproven")
    return total


def _check_top(top, where):
    if not _NAME.match(top):
        raise MappingError(f"{where}: top module name {top!r} is not a plain identifier")


def prove(library, design, netlist, top, run_dir, where=None):
    where = where or label(library, design)
    _check_top(top, where)
    script = render(
        "equiv",
        library=_quoted(library, "library", where),
        design=_quoted(design, "design", where),
        netlist=_quoted(netlist, "netlist", where),
        top=top,
    )
    seconds, output = run_yosys(script, "equiv", run_dir, where)
    return judge_proof(output, where), seconds


def map_design(library, design, top, run_dir):
    library, design, run_dir = Path(library), Path(design), Path(run_dir)
    where = label(library, design)
    _check_top(top, where)
    if not design.is_file():
        raise MappingError(f"{where}: design {design} does not exist")
    cells = library_cells(library, where)

    # stale outputs
    netlist = run_dir / "mapped.v"
    netlist_json = run_dir / "mapped.json"
    for path in (netlist, netlist_json):
        path.unlink(missing_ok=True)

    script = render(
        "map",
        library=_quoted(library, "library", where),
        design=_quoted(design, "design", where),
        top=top,
        netlist=_quoted(netlist, "netlist", where),
        netlist_json=_quoted(netlist_json, "netlist", where),
    )
    map_seconds, _ = run_yosys(script, "map", run_dir, where)
    if not netlist.is_file():
        raise MappingError(f"{where}: yosys wrote no netlist {netlist}")
    counts = netlist_counts(netlist_json, cells, top, where)

    equivalences, proof_seconds = prove(library, design, netlist, top, run_dir, where)
    return Mapping(library, design, top, netlist, counts, equivalences, map_seconds, proof_seconds)
