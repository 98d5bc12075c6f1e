import hashlib
import os
import re
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..kits import ROOT, BuoytripError, pdk_root

DECKS = ROOT / "decks"


def spice_value(value):
    return f"{value:.6e}"


class SpiceError(BuoytripError):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


@dataclass(frozen=True)
class ModelSetup:
    deck_lines: tuple
    init_lines: tuple
    files: tuple


_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+['\"]?([^\s'\"]+)['\"]?(\s+\S+)?", re.IGNORECASE)


def included_files(path, seen=None):
    path = Path(path)
    seen = [] if seen is None else seen
    if path in seen:
        return seen
    if not path.is_file():
        raise SpiceError(f"model file {path} is missing")
    seen.append(path)
    for line in path.read_text(errors="replace").splitlines():
        match = _INCLUDE.match(line)
        if not match:
            continue
        keyword, name, section = match.groups()
        if keyword.lower() == "lib" and section is None:
            continue
        target = Path(name)
        if not target.is_absolute():
            target = path.parent / target
        included_files(target, seen)
    return seen


def sky130_section(section):
    library = Path(pdk_root()) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"model library {library} is missing")
    lines, inside = [], False
    for line in library.read_text().splitlines():
        stripped = line.strip()
        if re.match(rf"^\.lib\s+{re.escape(section)}\s*$", stripped, re.IGNORECASE):
            inside = True
            continue
        if inside and re.match(r"^\.endl\b", stripped, re.IGNORECASE):
            return library, lines
        if inside and stripped and not stripped.startswith("*"):
            lines.append(stripped)
    raise SpiceError(f"section {section} not found in {library}")


def model_setup(kit, corner):
    if corner not in kit.sections:
        raise SpiceError(f"kit {kit.name} has no model section for corner {corner}")
    section = kit.sections[corner]

    # sky130: section files included directly, because .lib reloads the whole library (R4)
    if kit.models == "sky130":
        library, body = sky130_section(section)
        deck, files = [], []
        for line in body:
            match = _INCLUDE.match(line)
            if match and match.group(1).lower() in ("include", "inc"):
                target = library.parent / match.group(2)
                deck.append(f".include {target}")
                files.extend(f for f in included_files(target) if f not in files)
            else:
                deck.append(line)
        init = ("set ngbehavior=hsa", "set ng_nomodcheck")
        return ModelSetup(tuple(deck), init, tuple(files))

    if kit.models == "sg13g2":
        root = Path(pdk_root()) / "ihp-sg13g2/libs.tech/ngspice"
        library = root / "models/cornerMOSlv.lib"
        osdi = [root / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        files = included_files(library)
        for path in osdi:
            if not path.is_file():
                raise SpiceError(f"model file {path} is missing")
        deck = (f".lib {library} {section}",)
        init = tuple(f"osdi '{path}'" for path in osdi)
        return ModelSetup(deck, init, tuple(files) + tuple(osdi))

    raise SpiceError(f"no model set-up for {kit.models}")


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SpiceError(f"cannot read the ngspice version from: {result.stdout!r}")


@lru_cache(maxsize=64)
def _file_digest(path, size, mtime):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def deck_key(deck, setup, extra_files=()):
    digest = hashlib.sha256()
    digest.update(deck.encode())
    digest.update("\n".join(setup.init_lines).encode())
    for path in tuple(setup.files) + tuple(extra_files):
        stat = os.stat(path)
        digest.update(str(path).encode())
        digest.update(_file_digest(str(path), stat.st_size, stat.st_mtime).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


# the lines of a meas that found nothing; a session may excuse them where a sentinel stands
MEAS_FAILURE = re.compile(r"^\s*(Error: measure\s+(\w+)\s|meas tran (\w+)\s.*failed!)", re.IGNORECASE)
_FAULT = re.compile(r"(\berror\b|fatal|aborted|timestep too small|singular matrix|no convergence)", re.IGNORECASE)


def simulator_faults(output):
    return [line.strip() for line in output.splitlines() if _FAULT.search(line)]


def plain_log(output, code):
    faults = simulator_faults(output)
    if faults:
        raise SpiceError(f"ngspice reported errors: {faults[:3]}")
    return output


class Runner:
    """one ngspice process at a time, in one run folder"""

    def __init__(self, run_dir, setup, cache_dir, extra_files=()):
        self.run_dir = Path(run_dir)
        self.setup = setup
        self.cache_dir = Path(cache_dir)
        self.extra_files = tuple(extra_files)
        self.sessions = 0
        self.cached = 0
        self.cpu_seconds = 0.0

    def run(self, deck, name, read=None, accept=(0,)):
        """read(log, exit status) of one batch session, by default the log of a session with no error

        A status outside accept, or a log that read rejects, raises and is not cached."""
        read = read or plain_log
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.cache_dir.mkdir(parents=True, exist_ok=True)
        key = deck_key(deck, self.setup, self.extra_files)
        cached = self.cache_dir / f"{key}.out"
        cached_code = self.cache_dir / f"{key}.rc"
        deck_path = self.run_dir / f"{name}.sp"
        deck_path.write_text(deck)
        if cached.is_file() and cached_code.is_file():
            code = int(cached_code.read_text())
            if code in accept:
                self.cached += 1
                return read(cached.read_text(), code)

        # -o keeps the echo, measurement and error lines of a session in one file, in order
        (self.run_dir / ".spiceinit").write_text("\n".join(self.setup.init_lines) + "\n")
        log_path = self.run_dir / f"{name}.log"
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        before = os.times()
        try:
            result = subprocess.run(
                ["ngspice", "-b", "-o", log_path.name, deck_path.name],
                cwd=self.run_dir,
                capture_output=True,
                text=True,
                env=environment,
                stdin=subprocess.DEVNULL,
            )
        except FileNotFoundError as error:
            raise SpiceError("ngspice is not on PATH") from error
        after = os.times()
        self.cpu_seconds += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.sessions += 1

        if not log_path.is_file():
            raise SpiceError(f"ngspice wrote no log for {deck_path} (exit {result.returncode}): {result.stderr.strip()[:300]}")
        output = log_path.read_text(errors="replace") + result.stderr
        if result.returncode not in accept:
            raise SpiceError(f"ngspice exited {result.returncode} on {deck_path}", output)
        value = read(output, result.returncode)

        temporary = cached.with_suffix(".tmp")
        temporary.write_text(output)
        temporary.replace(cached)
        cached_code.write_text(f"{result.returncode}\n")
        return value


# a value must end at a blank or the line's end, so that a garbled number is never read in part
_VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(?=\s|$)", re.IGNORECASE)


def measurements(output):
    values = {}
    for line in output.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
