"""Netlists extracted from the kit's layout: Magic's devices and capacitance, checked by netgen.

Magic runs in batch with the kit's magicrc and magic/extract.tcl on the cell of the kit's GDS, with
devices and capacitance to substrate and between nets, no threshold and no resistance (plan,
"Extracted netlists"). The port list and its order come from the plain netlist, and a label of a
port that the GDS marks as a net only is made a port first (review N1). netgen then compares the
devices, capacitors left out, with the plain netlist, and only a unique match is accepted. The result
is cached under the hash of the GDS, the tech files, the scripts, this module and the plain netlist.
"""

import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

from ..kits import ROOT, BuoytripError
from .netlist import NetlistError, devices, extract_subckt, logical_lines, ports, spice_number

MAGIC_SCRIPT = ROOT / "magic" / "extract.tcl"
NETGEN_SCRIPT = ROOT / "magic" / "compare.tcl"
DONE = "BUOYTRIP DONE"
FAILED = "BUOYTRIP ERROR:"
MATCH = "Final result: Circuits match uniquely."
# Magic's own error lines; its warnings (CIF rescaling, "Calma reading is not undoable") pass
_MAGIC_ERROR = re.compile(r"^\s*(error\b|.*\berror:)", re.IGNORECASE)


class ExtractError(BuoytripError):
    pass


def tcl_word(value):
    """a Tcl word in braces, for a path or name that holds no brace or backslash"""
    text = str(value)
    if any(character in text for character in "{}\\\n"):
        raise ExtractError(f"cannot pass {text!r} to Magic or netgen")
    return "{" + text + "}"


def layout_files(kit):
    """(GDS, magicrc, the tech files it loads, netgen set-up) of a kit, each of which must exist"""
    if not kit.gds:
        raise ExtractError(f"kit {kit.name} has no layout to extract")
    files = [kit.path(kit.gds), *(kit.path(item) for item in kit.magic_tech), kit.path(kit.netgen_setup)]
    for path in files:
        if not path.is_file():
            raise ExtractError(f"kit {kit.name}: {path} is missing")
    return files


def tool_version(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    except FileNotFoundError:
        raise ExtractError(f"{command[0]} is not on PATH") from None
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    if not lines:
        raise ExtractError(f"{' '.join(command)} printed no version")
    return lines[0].strip()


def extraction_key(kit, cell, plain_text):
    digest = hashlib.sha256()
    for path in (*layout_files(kit), MAGIC_SCRIPT, NETGEN_SCRIPT, Path(__file__)):
        digest.update(path.name.encode())
        digest.update(hashlib.sha256(path.read_bytes()).hexdigest().encode())
    digest.update(cell.encode())
    digest.update(plain_text.encode())
    digest.update(tool_version(["magic", "--version"]).encode())
    digest.update(tool_version(["netgen", "-batch", "quit"]).encode())
    return digest.hexdigest()


def magic_failures(log):
    """the lines of a Magic log that fail the extraction; a log without the last line of a good run fails"""
    lines = log.splitlines()
    failures = [line.strip() for line in lines if FAILED in line or _MAGIC_ERROR.match(line)]
    if not failures and DONE not in (line.strip() for line in lines):
        failures.append(f"the log does not end with {DONE!r}: Magic stopped early")
    return failures


def read_extracted(text, cell, wanted_ports):
    """(device lines, [(node, node, farads)]) of Magic's netlist of cell, its ports those of the plain netlist

    An empty netlist, a line that is neither a transistor nor a capacitor, a capacitor whose value
    does not read, or a port set unlike the plain netlist's is an error."""
    try:
        block = extract_subckt(text, cell)
    except NetlistError as error:
        raise ExtractError(f"Magic's netlist of {cell}: {error}") from None
    found = ports(block)
    missing = [port for port in wanted_ports if port not in found]
    extra = [port for port in found if port not in wanted_ports]
    if missing:
        raise ExtractError(f"{cell}: the layout lacks the port{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                           f"of the plain netlist")
    if extra:
        raise ExtractError(f"{cell}: the layout has port{'s' if len(extra) > 1 else ''} {', '.join(extra)} "
                           f"that the plain netlist lacks")
    device_lines, capacitors = [], []
    for line in logical_lines(block)[1:-1]:
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        letter = line[0].lower()
        if letter == "x":
            device_lines.append(line)
        elif letter == "c":
            fields = line.split()
            if len(fields) != 4:
                raise ExtractError(f"{cell}: unreadable capacitor line in Magic's netlist: {line}")
            try:
                farads = spice_number(fields[3])
            except NetlistError:
                raise ExtractError(f"{cell}: unreadable capacitor value in Magic's netlist: {line}") from None
            if farads < 0:
                raise ExtractError(f"{cell}: negative capacitor in Magic's netlist: {line}")
            if farads > 0 and fields[1] != fields[2]:
                capacitors.append((*sorted(fields[1:3]), farads))
        else:
            raise ExtractError(f"{cell}: Magic's netlist has a line that is neither a transistor nor a capacitor: {line}")
    if not device_lines:
        raise ExtractError(f"{cell}: Magic's netlist holds no transistor")
    header = ".subckt " + cell + " " + " ".join(wanted_ports)
    try:
        devices(header + "\n" + "\n".join(device_lines) + f"\n.ends {cell}\n")
    except NetlistError as error:
        raise ExtractError(f"Magic's netlist of {cell}: {error}") from None
    # Magic's order of capacitors varies from run to run; the file must not
    return device_lines, sorted(capacitors)


def netlist_text(cell, wanted_ports, device_lines, capacitors, source):
    lines = [f"* {cell} extracted by Magic from {source}: devices and capacitance, no threshold, no resistance;",
             "* ports in the order of the plain netlist; written by buoytrip/characterize/extract.py",
             f".subckt {cell} {' '.join(wanted_ports)}"]
    lines += device_lines
    lines += [f"Cp{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(capacitors)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def devices_only(cell, wanted_ports, device_lines):
    return f".subckt {cell} {' '.join(wanted_ports)}\n" + "\n".join(device_lines) + f"\n.ends {cell}\n"


def run_tool(command, run_dir, log_name):
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise ExtractError(f"{command[0]} is not on PATH") from None
    log = result.stdout + result.stderr
    (Path(run_dir) / log_name).write_text(log)
    return result.returncode, log


def run_magic(kit, cell, wanted_ports, run_dir):
    gds, magicrc = layout_files(kit)[:2]
    spice = Path(run_dir) / f"{cell}.magic.spice"
    spice.unlink(missing_ok=True)
    (Path(run_dir) / "extract_job.tcl").write_text(
        f"set gds {tcl_word(gds)}\nset cell {tcl_word(cell)}\nset ports {{{' '.join(wanted_ports)}}}\n"
        f"set spice {tcl_word(spice.resolve())}\nsource {tcl_word(MAGIC_SCRIPT)}\n")
    code, log = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract_job.tcl"], run_dir, "magic.log")
    failures = magic_failures(log)
    if failures:
        raise ExtractError(f"Magic failed on {cell}: {failures[0]} (see {Path(run_dir) / 'magic.log'})")
    if code != 0:
        raise ExtractError(f"Magic exited {code} on {cell} (see {Path(run_dir) / 'magic.log'})")
    if not spice.is_file() or not spice.read_text().strip():
        raise ExtractError(f"Magic wrote an empty netlist for {cell} (see {Path(run_dir) / 'magic.log'})")
    return spice.read_text()


def compare(kit, cell, extracted_devices, plain_path, run_dir):
    """netgen's verdict on the devices against the plain netlist; anything but a unique match raises"""
    setup = layout_files(kit)[-1]
    run_dir = Path(run_dir)
    devices_path = run_dir / f"{cell}.devices.spice"
    devices_path.write_text(extracted_devices)
    report = run_dir / "netgen.report"
    report.unlink(missing_ok=True)
    (run_dir / "compare_job.tcl").write_text(
        f"set extracted {tcl_word(devices_path.resolve())}\nset plain {tcl_word(Path(plain_path).resolve())}\n"
        f"set cell {tcl_word(cell)}\nset setup {tcl_word(setup)}\nset report {tcl_word(report.resolve())}\n"
        f"source {tcl_word(NETGEN_SCRIPT)}\n")
    code, log = run_tool(["netgen", "-batch", "source", "compare_job.tcl"], run_dir, "netgen.log")
    if code != 0 or DONE not in log or not report.is_file():
        raise ExtractError(f"netgen did not finish on {cell} (exit {code}; see {run_dir / 'netgen.log'})")
    verdict = verdict_of(report.read_text(errors="replace"))
    if verdict != MATCH:
        raise ExtractError(f"netgen: the extracted {cell} does not match its plain netlist uniquely: "
                           f"{verdict or 'no final result'} (see {report})")
    return verdict


def verdict_of(report):
    """netgen's last "Final result:" with the lines that follow it up to a blank line, joined; a match
    with property errors reads "Final result: Circuits match uniquely. Property errors were found." """
    lines = report.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if not starts:
        return None
    block = []
    for line in lines[starts[-1]:]:
        if block and (not line.strip() or line.strip() == "."):
            break
        block.append(line.strip())
    return " ".join(part for part in block if part)


def extracted_netlist(kit, cell, plain_path, run_dir, cache_dir):
    """the extracted netlist of cell, from the cache or from Magic and netgen in run_dir"""
    plain_text = Path(plain_path).read_text()
    try:
        wanted = ports(extract_subckt(plain_text, cell))
    except NetlistError as error:
        raise ExtractError(f"plain netlist {plain_path}: {error}") from None
    key = extraction_key(kit, cell, plain_text)
    cached = Path(cache_dir) / "extract" / f"{key}.sp"
    if cached.is_file():
        return cached.read_text()

    run_dir = Path(run_dir)
    if run_dir.is_dir():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    device_lines, capacitors = read_extracted(run_magic(kit, cell, wanted, run_dir), cell, wanted)
    compare(kit, cell, devices_only(cell, wanted, device_lines), plain_path, run_dir)
    text = netlist_text(cell, wanted, device_lines, capacitors, kit.gds.replace("{pdk_root}", "$PDK_ROOT"))
    cached.parent.mkdir(parents=True, exist_ok=True)
    temporary = cached.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(cached)
    return text
