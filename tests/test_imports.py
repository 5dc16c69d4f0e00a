"""The modules that compute do not import the plots, and the plots import nothing that computes."""

import ast

import pytest

from ngspice_run import ROOT

PACKAGE = ROOT / "src" / "seacdac"
PLOTS = "seacdac.plots"
DRAWS = "seacdac.cli"
PLOTS_MAY_IMPORT = {"seacdac.errors", "seacdac.files"}


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(name, text):
    """Every seacdac module that the text imports, at any depth of the file, as seacdac.module."""
    package = name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            # A relative import counts from the module's own package.
            if node.level:
                base = ".".join(filter(None, [package.rsplit(".", node.level - 1)[0], base]))
            found.add(base)
            found |= {f"{base}.{alias.name}" for alias in node.names}
    return {module for module in found if module == "seacdac" or module.startswith("seacdac.")}


def is_under(module, package):
    return module == package or module.startswith(package + ".")


def breaches(modules):
    """(module, import) of each import against the rule, for modules {name: text}."""
    found = []
    for name, text in sorted(modules.items()):
        for module in sorted(imported(name, text)):
            if name == PLOTS:
                # The SeacdacError of "from seacdac.errors import SeacdacError" is not a module.
                wrong = module != "seacdac" and not any(is_under(module, allowed) for allowed in PLOTS_MAY_IMPORT)
            else:
                wrong = name != DRAWS and is_under(module, PLOTS)
            if wrong:
                found.append((name, module))
    return found


def package_modules():
    return {module_name(path): path.read_text() for path in sorted(PACKAGE.rglob("*.py"))}


def test_the_package_keeps_the_rule():
    modules = package_modules()
    assert {PLOTS, DRAWS, "seacdac.model", "seacdac.planner", "seacdac.traversal"} <= set(modules)
    assert breaches(modules) == []


@pytest.mark.parametrize("name, text, breach", [
    ("seacdac.weights", "def main():\n    from seacdac import plots\n", "seacdac.plots"),
    ("seacdac.model", "import seacdac.plots as drawing\n", "seacdac.plots"),
    ("seacdac.layout.main", "from seacdac.plots import coverage\n", "seacdac.plots"),
    ("seacdac.planner", "from . import plots\n", "seacdac.plots"),
    ("seacdac.plots", "def coverage():\n    from seacdac import planner\n", "seacdac.planner"),
    ("seacdac.plots", "from seacdac.model import worst\n", "seacdac.model"),
    ("seacdac.plots", "from .traversal import unreached\n", "seacdac.traversal"),
    ("seacdac.plots", "import seacdac.mapping\n", "seacdac.mapping"),
])
def test_a_planted_import_breaks_the_rule(name, text, breach):
    modules = package_modules()
    modules[name] = modules.get(name, "") + "\n" + text
    assert breach in [module for found, module in breaches(modules) if found == name]


@pytest.mark.parametrize("name, text", [
    ("seacdac.cli", "from seacdac import plots\n"),
    ("seacdac.plots", "from seacdac.errors import SeacdacError\n"),
    ("seacdac.plots", "import seacdac.files\n"),
    ("seacdac.plots", "import numpy as np\nfrom matplotlib.figure import Figure\n"),
])
def test_an_allowed_import_keeps_the_rule(name, text):
    modules = package_modules()
    modules[name] += "\n" + text
    assert breaches(modules) == []
