import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..kits import BuoytripError

BENCH = "chain_bench"
FS_PER_NS = 1_000_000
RISE_NS = 10
FALL_NS = 20
END_NS = 30
TIMEOUT_S = 60.0

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_CHANGE = re.compile(r"^(in|out) ([01xz]) (\d+)\.(\d{6})$")
_FINISH = re.compile(r"^\S+:\d+: \$finish called at (\d+) \(1fs\)$")
_COMPLAINT = re.compile(r"SDF (ERROR|WARNING)|error|warning|sorry", re.IGNORECASE)
_UNTAKEN = re.compile(r"\(\s*\)|\(\s*[^():\s]*\s*::\s*[^():\s]*\s*\)")


class IcarusError(BuoytripError):
    pass


@dataclass(frozen=True)
class Transition:
    start: str
    edge: str
    delay_fs: int

    @property
    def delay(self):
        """ns"""
        return self.delay_fs / FS_PER_NS


def bench_text(top, sdf=None):
    annotate = f'    $sdf_annotate("{sdf}", dut);\n' if sdf else ""
    return (
        "`timescale 1ns/1fs\n"
        f"module {BENCH};\n"
        "  reg in;\n"
        "  wire out;\n"
        f"  {top} dut (.in(in), .out(out));\n"
        "\n"
        "  initial begin\n"
        f"{annotate}"
        "    in = 1'b0;\n"
        f"    #{RISE_NS} in = 1'b1;\n"
        f"    #{FALL_NS - RISE_NS} in = 1'b0;\n"
        f"    #{END_NS - FALL_NS} $finish;\n"
        "  end\n"
        "\n"
        '  always @(in) $display("in %b %.6f", in, $realtime);\n'
        '  always @(out) $display("out %b %.6f", out, $realtime);\n'
        "endmodule\n"
    )


def _existing(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise IcarusError(f"{what} {path} does not exist")
    if any(character in str(path) for character in '"\\\n'):
        raise IcarusError(f"{what} path {path} holds a quote, a backslash or a line break")
    return path


def _run(command, run_dir, log, timeout):
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise IcarusError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{command[0]} took more than {timeout:g} s in {run_dir}") from None
    (run_dir / log).write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise IcarusError(f"{command[0]} exits {result.returncode}, see {run_dir / log}: {(result.stdout + result.stderr).strip()}")
    return result


def parse_output(text):
    """the in and out changes of a vvp run as (signal, level, fs); any other line but the $finish fails"""
    changes, finished, problems = [], None, []
    for line in text.splitlines():
        change = _CHANGE.match(line)
        finish = _FINISH.match(line)
        if change:
            name, level, whole, fraction = change.groups()
            changes.append((name, level, int(whole) * FS_PER_NS + int(fraction)))
        elif finish and finished is None:
            finished = int(finish.group(1))
        elif _COMPLAINT.search(line):
            problems.append(f"vvp complains: {line}")
        else:
            problems.append(f"unparsed line: {line!r}")
    if finished is None:
        problems.append("no $finish line, so the run did not end as planned")
    elif finished != END_NS * FS_PER_NS:
        problems.append(f"$finish at {finished} fs, {END_NS * FS_PER_NS} fs expected")
    if problems:
        raise IcarusError("; ".join(problems))
    return changes


def untaken_values(text):
    """the SDF values that carry no typical value, as (line, text)"""
    return [(text.count("\n", 0, match.start()) + 1, match.group()) for match in _UNTAKEN.finditer(text)]


def transitions(changes):
    """{start edge of in: Transition of out} from the changes of one run"""
    ins = [(level, time) for name, level, time in changes if name == "in"]
    outs = [(level, time) for name, level, time in changes if name == "out"]
    planned = [("0", 0), ("1", RISE_NS * FS_PER_NS), ("0", FALL_NS * FS_PER_NS)]
    if ins != planned:
        raise IcarusError(f"in changes {ins}, {planned} expected")

    found = {}
    windows = (("rise", RISE_NS, FALL_NS), ("fall", FALL_NS, END_NS))
    for start, begin, end in windows:
        begin, end = begin * FS_PER_NS, end * FS_PER_NS
        before = [level for level, time in outs if time < begin]
        during = [(level, time) for level, time in outs if begin <= time < end]
        level = before[-1] if before else "x"
        if level not in "01":
            raise IcarusError(f"out is {level} when in starts to {start}")
        if len(during) != 1:
            raise IcarusError(f"out changes {len(during)} times after in starts to {start} at {begin} fs, once expected: {during}")
        after, time = during[0]
        if after not in "01" or after == level:
            raise IcarusError(f"out goes from {level} to {after} after in starts to {start}")
        found[start] = Transition(start, "rise" if after == "1" else "fall", time - begin)
    return found


def run_chain(netlist, top, models, run_dir, sdf=None, element="typ", timeout=TIMEOUT_S):
    """{"rise": Transition, "fall": Transition} of the chain's out after each edge of its in, from iverilog and vvp

    element (min, typ or max) picks the member of each min:typ:max triple, in the SDF as in the models."""
    if element not in ("min", "typ", "max"):
        raise IcarusError(f"element {element!r} is not min, typ or max")
    if not _NAME.match(top):
        raise IcarusError(f"top {top!r} is not a plain Verilog name")
    models = [models] if isinstance(models, (str, Path)) else list(models)
    if not models:
        raise IcarusError("no model file given")
    sources = [_existing(netlist, "netlist")] + [_existing(model, "model file") for model in models]
    sdf = _existing(sdf, "SDF") if sdf is not None else None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not on PATH")

    # one folder per run, so that no log of an earlier run is read as this one's
    run_dir = Path(run_dir).resolve()
    if run_dir.exists() and any(run_dir.iterdir()):
        raise IcarusError(f"run folder {run_dir} already holds files")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "bench.v").write_text(bench_text(top, sdf))

    # the bench comes first, so that its timescale also covers a netlist that gives none
    command = ["iverilog", "-gspecify", "-ginterconnect", f"-T{element}", "-s", BENCH, "-o", "bench.vvp", "bench.v", *map(str, sources)]
    compiled = _run(command, run_dir, "iverilog.log", timeout)
    said = (compiled.stdout + compiled.stderr).strip()
    if said:
        raise IcarusError(f"iverilog prints, see {run_dir / 'iverilog.log'}: {said}")

    simulated = _run(["vvp", "-n", "bench.vvp"], run_dir, "vvp.log", timeout)
    if simulated.stderr.strip():
        raise IcarusError(f"vvp prints on stderr, see {run_dir / 'vvp.log'}: {simulated.stderr.strip()}")
    try:
        found = transitions(parse_output(simulated.stdout))
    except IcarusError as error:
        raise IcarusError(f"{run_dir / 'vvp.log'}: {error}") from None

    # icarus keeps the model's own delay, without a word, where an SDF delay is () or min::max
    if sdf is not None:
        untaken = untaken_values(sdf.read_text(errors="replace"))
        if untaken:
            listed = ", ".join(f"line {line} {value}" for line, value in untaken)
            raise IcarusError(f"{sdf}: values without a typical value, which Icarus leaves out: {listed}")
    return found
