import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "buoytrip"
CASES = ROOT / "tests" / "cases" / "layout"
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))

# rooms from the bottom, each may import its own room and the rooms below
ROOMS = {"kits": 0, "liberty": 1, "characterize": 2, "paths": 3, "views": 4, "cli": 5, "__main__": 6}


class LayoutError(Exception):
    pass


def module_name(package, path):
    parts = [package.name, *path.relative_to(package).with_suffix("").parts]
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def room(name):
    parts = name.split(".")
    return parts[1] if len(parts) > 1 else parts[0]


def rank(name):
    # the package root is imported before every room, so it counts as the bottom
    if "." not in name:
        return 0
    return ROOMS.get(room(name))


def private(name):
    return name.startswith("_") and not (name.startswith("__") and name.endswith("__"))


def parsed(package, path):
    shown = path.relative_to(package.parent)
    try:
        return ast.parse(path.read_text(encoding="utf-8"), filename=str(shown))
    except (SyntaxError, ValueError) as error:
        line = getattr(error, "lineno", None) or 0
        raise LayoutError(f"{shown}:{line}: does not parse ({error})") from error


def import_base(node, name, is_package):
    if node.level == 0:
        return node.module
    parts = name.split(".") if is_package else name.split(".")[:-1]
    if node.level > len(parts):
        return None
    base = parts[:len(parts) - node.level + 1]
    return ".".join(base + [node.module] if node.module else base)


def attribute_chain(node):
    names = []
    while isinstance(node, ast.Attribute):
        names.append(node.attr)
        node = node.value
    if not isinstance(node, ast.Name):
        return None
    return [node.id, *reversed(names)]


def layout_findings(package):
    package = Path(package)
    files = sorted(package.rglob("*.py"))
    modules = {module_name(package, path) for path in files}
    inside = lambda target: target == package.name or target.startswith(package.name + ".")
    findings = []

    for path in files:
        shown = path.relative_to(package.parent)
        name = module_name(package, path)
        is_package = path.name == "__init__.py"
        tree = parsed(package, path)
        own = rank(name)

        if is_package and path.read_text(encoding="utf-8").strip():
            findings.append(f"{shown}:1: __init__.py is not empty")
        if own is None:
            findings.append(f"{shown}:1: {name} lies in no room")

        # imports anywhere in the module
        bound = {}
        for node in ast.walk(tree):
            taken = []
            if isinstance(node, ast.Import):
                for alias in node.names:
                    if inside(alias.name):
                        taken.append((alias.name, None))
                        if alias.asname:
                            bound[alias.asname] = alias.name
                        else:
                            bound[alias.name.split(".")[0]] = package.name
            elif isinstance(node, ast.ImportFrom):
                base = import_base(node, name, is_package)
                if base is None:
                    findings.append(f"{shown}:{node.lineno}: {ast.unparse(node)}: reaches above the package")
                    continue
                if not inside(base):
                    continue
                for alias in node.names:
                    submodule = f"{base}.{alias.name}"
                    if submodule in modules:
                        taken.append((submodule, None))
                        bound[alias.asname or alias.name] = submodule
                    else:
                        taken.append((base, alias.name))
            else:
                continue

            statement = ast.unparse(node)
            for target, attribute in taken:
                target_rank = rank(target)
                if target_rank is None:
                    findings.append(f"{shown}:{node.lineno}: {statement}: {target} lies in no room")
                elif own is not None and target_rank > own:
                    findings.append(f"{shown}:{node.lineno}: {statement}: {room(name)} imports {room(target)}, a room above")
                if attribute and private(attribute) and target != name:
                    findings.append(f"{shown}:{node.lineno}: {statement}: private name {attribute} of {target}")

        # module._name on an imported module
        for node in ast.walk(tree):
            chain = attribute_chain(node) if isinstance(node, ast.Attribute) else None
            if not chain or chain[0] not in bound:
                continue
            module = bound[chain[0]]
            for part in chain[1:-1]:
                module = f"{module}.{part}"
                if module not in modules:
                    break
            else:
                last = chain[-1]
                if private(last) and f"{module}.{last}" not in modules and module != name:
                    findings.append(f"{shown}:{node.lineno}: {'.'.join(chain)}: private name {last} of {module}")

    return list(dict.fromkeys(findings))


def case_findings(case):
    return layout_findings(CASES / case / "buoytrip")


# the package

def test_package_imports_run_downward_only():
    findings = layout_findings(PACKAGE)
    assert not findings, "layout findings:\n" + "\n".join(findings)


# cases

def test_upward_import_is_found():
    findings = case_findings("upward")
    assert len(findings) == 1, findings
    assert findings[0].startswith("buoytrip/liberty/reader.py:1: from ..paths.chain import INPUT_PORT:")
    assert "liberty imports paths" in findings[0]


def test_import_one_room_up_inside_a_function_is_found():
    findings = case_findings("one_up")
    assert len(findings) == 1, findings
    assert findings[0].startswith("buoytrip/characterize/session.py:2: from ..paths import chain:")
    assert "characterize imports paths" in findings[0]


def test_imports_down_and_within_a_room_pass():
    assert case_findings("downward") == []


def test_private_names_taken_from_another_module_are_found():
    findings = case_findings("private")
    assert len(findings) == 2, findings
    assert findings[0].startswith("buoytrip/paths/chain.py:2: from ..characterize.session import _literal:")
    assert findings[1].startswith("buoytrip/paths/chain.py:4: session._Control:")
    assert all("buoytrip.characterize.session" in finding for finding in findings)


def test_subpackage_init_that_is_not_empty_is_found():
    assert case_findings("init") == ["buoytrip/liberty/__init__.py:1: __init__.py is not empty"]


def test_module_outside_every_room_is_found():
    findings = case_findings("stray")
    assert len(findings) == 2, findings
    assert findings[0] == "buoytrip/helpers.py:1: buoytrip.helpers lies in no room"
    assert findings[1].startswith("buoytrip/liberty/reader.py:1: from ..helpers import tidy:")


def test_garbled_module_fails_the_check():
    with pytest.raises(LayoutError, match=r"buoytrip/paths/chain\.py:3: does not parse"):
        case_findings("garbled")


# sources of the Makefile

def make_list(expression):
    result = subprocess.run(
        ["make", "-s", "--no-print-directory", f"PYTHON={sys.executable}",
         "--eval", f"print-sources: ; @echo {expression}", "print-sources"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stderr
    return set(result.stdout.split())


def every_source():
    modules = {path.relative_to(ROOT).as_posix() for path in PACKAGE.rglob("*.py")}
    decks = {path.relative_to(ROOT).as_posix() for path in (ROOT / "decks").glob("*.sp")}
    return modules | decks


def test_makefile_sources_cover_every_module_and_deck():
    missing = sorted(every_source() - make_list("$(SOURCES)"))
    assert not missing, "SOURCES misses " + " ".join(missing)


def test_top_level_wildcard_would_miss_the_subpackages():
    subpackage_modules = {source for source in every_source() if source.endswith(".py") and source.count("/") > 1}
    missing = every_source() - make_list("$(wildcard buoytrip/*.py)")
    assert subpackage_modules and subpackage_modules <= missing


# fault patches

@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_exactly(patch):
    # --forward answers no to an already applied patch, where patch would otherwise ask
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "--fuzz=0", "--forward", "-i", str(patch)],
        cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [word for word in ("offset", "fuzz", "FAILED") if word in output], output
