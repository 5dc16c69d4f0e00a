"""Rendering the cell templates into SPICE netlists."""

from pathlib import Path

import jinja2

from seacdac import design as design_file
from seacdac import files
from seacdac.errors import SeacdacError

# The templates are read in place from the project's root, two folders above the package.
TEMPLATES = Path(__file__).resolve().parents[2] / "templates"
CELLS = ("comparator", "cdac", "sar_core")

# Length of a source or drain diffusion from gate to edge, as the kit's Magic generator draws it
# for the g5v0d10v5 devices. A diffusion between two fingers is shared, so each finger counts half.
DIFFUSION_UM = 0.29


def check(templates=TEMPLATES):
    """SeacdacError if the templates folder is missing, as in a copy installed by `pip install .`."""
    templates = Path(templates)
    if not templates.is_dir():
        raise SeacdacError(f"no templates at {templates}: seacdac expects the project's root at {templates.parent}, "
                           "two folders above its package, and a copy installed by `pip install .` has none. "
                           "Install it from the project's root with `make setup`, which runs `pip install -e .`")
    return templates


def junctions(width, fingers):
    """ad, as, pd and ps of a device of total width and fingers, with the drains between fingers."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (f"ad={drains * finger * DIFFUSION_UM:.6g} as={sources * finger * DIFFUSION_UM:.6g} "
            f"pd={2 * drains * (finger + DIFFUSION_UM):.6g} ps={2 * sources * (finger + DIFFUSION_UM):.6g}")


def environment(templates=TEMPLATES):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(check(templates))),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    environment.globals["junctions"] = junctions
    environment.globals["minimum_w"] = design_file.MINIMUM_FINGER_UM
    return environment


def capacitors(weights, where="design"):
    """The design's capacitors in bit order, each with its weight in units and whether it is redundant."""
    from seacdac import mapping

    _, steps = mapping.arrange_design(weights, where)
    return [{"bit": step.bit, "weight": step.weight, "label": step.label, "redundant": step.redundant}
            for step in sorted(steps, key=lambda step: step.bit)]


def render(cell, design, templates=TEMPLATES):
    try:
        template = environment(templates).get_template(f"{cell}.spice.j2")
        return template.render(design=design["design"], device=design["device"], unit=design["unit"],
                               switch=design["switch"], capacitors=capacitors(design["weight"]))
    except jinja2.TemplateNotFound:
        raise SeacdacError(f"no template for cell {cell} in {templates}") from None
    except jinja2.UndefinedError as error:
        raise SeacdacError(f"template {cell}.spice.j2: {error.message}") from None


def build(design_path, cells, folder):
    """Netlists of the cells from the design file, or none at all.

    A design file that cannot be read also removes the cells' netlists from an earlier
    run, so that no later step picks up a stale one.
    """
    try:
        return write(cells, design_file.load(design_path), folder)
    except SeacdacError:
        for cell in cells:
            (Path(folder) / f"{cell}.spice").unlink(missing_ok=True)
        raise


def write(cells, design, folder):
    """Render every cell first, then write them, so that a failure writes nothing."""
    texts = {cell: render(cell, design) for cell in cells}
    for cell, text in texts.items():
        files.replace(Path(folder) / f"{cell}.spice", text, "netlist")
    return [Path(folder) / f"{cell}.spice" for cell in cells]
