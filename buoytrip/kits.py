import os
import shlex
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BuoytripError(Exception):
    """an error in the project's inputs or runs, which the command line reports as one line"""


class KitError(BuoytripError):
    pass


class InputError(BuoytripError):
    """a bad argument or input file, named at the start of the message"""


def input_file(path, option):
    if not Path(path).is_file():
        raise InputError(f"{option} {path}: no such file")
    return path


def input_folder(path, option):
    if not Path(path).is_dir():
        raise InputError(f"{option} {path}: no such folder")
    return path


def pending_keys(path):
    """the keys of signoff/pending, each row's first word; a missing file lists nothing"""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def read_toml(path, what, error=KitError):
    """the data of a TOML file of the project, or error naming the file"""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} {path}")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as reason:
        raise error(f"{path}: {reason}") from None


@dataclass(frozen=True)
class Kit:
    name: str
    short: str
    signoff_kit: str
    cell_prefix: str
    liberty: dict
    netlist: str
    netlist_format: str
    lef: str
    models: str
    sections: dict
    supplies: dict = field(default_factory=dict)
    tech_lef: str = ""
    # the layout of an extracted netlist: the kit's GDS, Magic's rc file first and the tech files
    # it loads, and netgen's set-up; a kit without a GDS has no extracted netlists
    gds: str = ""
    magic_tech: tuple = ()
    netgen_setup: str = ""

    def path(self, template):
        return Path(template.format(pdk_root=pdk_root()))

    def liberty_path(self, corner):
        if corner not in self.liberty:
            raise KitError(f"kit {self.name} has no corner {corner}")
        return self.path(self.liberty[corner])

    def netlist_path(self):
        return self.path(self.netlist)

    def lef_path(self):
        return self.path(self.lef)

    def tech_lef_path(self):
        if not self.tech_lef:
            raise KitError(f"kit {self.name} has no technology LEF")
        return self.path(self.tech_lef)

    def full_name(self, cell):
        return cell if cell.startswith(self.cell_prefix) else self.cell_prefix + cell

    def library_name(self, corner, variant=None, extracted=False):
        return f"buoytrip_{self.name}__{corner_folder(corner, variant, extracted)}"

    def signoff_name(self, variant=None, extracted=False):
        """the name of the sign-off configuration, which opens the keys of signoff/pending"""
        if variant and extracted:
            raise KitError(f"kit {self.name}: a variant has no extracted library")
        if extracted:
            return f"{self.short}_{EXTRACTED}"
        return f"{self.short}_{variant}" if variant else self.short


# the name that the library, the cell folders and the sign-off configuration of extracted netlists end in
EXTRACTED = "extracted"


def corner_folder(corner, variant=None, extracted=False):
    """the folder of a corner's results and runs: CORNER__variant_NAME for a variant, CORNER__extracted
    for the netlists extracted from the kit's layout"""
    if variant and extracted:
        raise KitError(f"corner {corner}: a variant has no extracted netlists")
    if extracted:
        return f"{corner}__{EXTRACTED}"
    return f"{corner}__variant_{variant}" if variant else corner


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return root


# supplies: port name -> role, the value column of the deck
_SKY130_SUPPLIES = {"VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}

# the hdll LEF holds macros only, and hdll routes on the same metal stack as hd
_SKY130_TECH_LEF = "{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# sky130A.magicrc loads sky130A.tech and sources sky130A.tcl
_SKY130_MAGIC = tuple(f"{{pdk_root}}/sky130A/libs.tech/magic/{name}"
                      for name in ("sky130A.magicrc", "sky130A.tech", "sky130A.tcl"))
_SKY130_NETGEN = "{pdk_root}/sky130A/libs.tech/netgen/sky130A_setup.tcl"

KITS = {
    "sky130_fd_sc_hd": Kit(
        name="sky130_fd_sc_hd",
        short="hd",
        signoff_kit="sky130hd",
        cell_prefix="sky130_fd_sc_hd__",
        liberty={"tt_025C_1v80": "{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"},
        netlist="{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        netlist_format="spice",
        lef="{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        models="sky130",
        sections={"tt_025C_1v80": "tt"},
        supplies=_SKY130_SUPPLIES,
        tech_lef=_SKY130_TECH_LEF,
        gds="{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
        magic_tech=_SKY130_MAGIC,
        netgen_setup=_SKY130_NETGEN,
    ),
    "sky130_fd_sc_hdll": Kit(
        name="sky130_fd_sc_hdll",
        short="hdll",
        signoff_kit="sky130hdll",
        cell_prefix="sky130_fd_sc_hdll__",
        liberty={"tt_025C_1v80": "{pdk_root}/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"},
        netlist="{pdk_root}/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
        netlist_format="cdl",
        lef="{pdk_root}/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
        models="sky130",
        sections={"tt_025C_1v80": "tt"},
        supplies=_SKY130_SUPPLIES,
        tech_lef=_SKY130_TECH_LEF,
        gds="{pdk_root}/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
        magic_tech=_SKY130_MAGIC,
        netgen_setup=_SKY130_NETGEN,
    ),
    "sg13g2_stdcell": Kit(
        name="sg13g2_stdcell",
        short="sg13g2",
        signoff_kit="ihp-sg13g2",
        cell_prefix="sg13g2_",
        liberty={"typ_1p20V_25C": "{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"},
        netlist="{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        netlist_format="spice",
        lef="{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        models="sg13g2",
        sections={"typ_1p20V_25C": "mos_tt"},
        supplies={"VDD": "power", "VSS": "ground"},
        tech_lef="{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    ),
}


def get_kit(name):
    for kit in KITS.values():
        if name in (kit.name, kit.short):
            return kit
    raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")


@dataclass(frozen=True)
class CellList:
    """cells/KIT.toml: the corners and cells of a kit, or of one of its variants with the variant's header"""

    kit: Kit
    corners: list
    cells: list
    header: Path = None


def cell_list(name, variant=None, extracted=False, sample=False):
    """the cells of a kit; of one of its variants; or, extracted, the cells of its [extracted] table,
    which are release cells, or that table's sample, which CI builds (review N3)"""
    kit = get_kit(name)
    path = ROOT / "cells" / f"{kit.name}.toml"
    data = read_toml(path, "cell list")
    for key in ("corners", "cells"):
        if key not in data:
            raise KitError(f"{path} has no {key}")
    if variant is not None and extracted:
        raise KitError(f"{path}: a variant has no extracted cells")
    if sample and not extracted:
        raise KitError(f"{path}: only the extracted cells have a sample")
    if extracted:
        return _extracted_cells(kit, path, data, sample)
    if variant is None:
        return CellList(kit, data["corners"], data["cells"])
    variants = data.get("variants", {})
    if EXTRACTED in variants:
        raise KitError(f"{path}: a variant may not be named {EXTRACTED}, which names the extracted library")
    if variant not in variants:
        raise KitError(f"{path} has no variant {variant!r}; it has {', '.join(variants) or 'none'}")
    entry = variants[variant]
    for key in ("header", "cells"):
        if key not in entry:
            raise KitError(f"{path}: variant {variant} has no {key}")
    header = ROOT / entry["header"]
    if not header.is_file():
        raise KitError(f"{path}: the header {header} of variant {variant} is missing")
    return CellList(kit, data["corners"], entry["cells"], header)


def _extracted_cells(kit, path, data, sample):
    entry = data.get(EXTRACTED)
    if entry is None:
        raise KitError(f"{path} has no [{EXTRACTED}] table: kit {kit.name} has no extracted cells")
    if not kit.gds:
        raise KitError(f"{path}: kit {kit.name} has no layout to extract")
    for key in ("cells", "sample"):
        if key not in entry:
            raise KitError(f"{path}: [{EXTRACTED}] has no {key}")
    for key in ("cells", "sample"):
        if not isinstance(entry[key], list) or not entry[key] or len(set(entry[key])) != len(entry[key]):
            raise KitError(f"{path}: [{EXTRACTED}] {key} is not a list of distinct cells")
    strays = [cell for cell in entry["cells"] if cell not in data["cells"]]
    if strays:
        raise KitError(f"{path}: [{EXTRACTED}] cells {', '.join(strays)} are not cells of the kit's list")
    strays = [cell for cell in entry["sample"] if cell not in entry["cells"]]
    if strays:
        raise KitError(f"{path}: [{EXTRACTED}] sample {', '.join(strays)} are not among its cells")
    return CellList(kit, data["corners"], entry["sample"] if sample else entry["cells"])


def provenance(argv):
    """the commit of the project's tree and the command, as a datasheet names what made its data"""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
        if changed:
            commit += " with uncommitted changes"
    except (OSError, subprocess.CalledProcessError):
        commit = "none: the project is not a git work tree here"
    return {"commit": commit, "command": shlex.join(str(item) for item in argv)}
