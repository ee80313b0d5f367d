import functools
from pathlib import Path

import jinja2

from lynx import kit

# loader, checks, error and length limit of the design point, under the names that other modules take from here
from lynx.design import MIN_LENGTH  # noqa: F401
from lynx.design import DesignError as NetlistError
from lynx.design import check as check_design
from lynx.design import common_mode
from lynx.design import load as load_design

TEMPLATES = Path(__file__).parent / "templates"


class Names(dict):
    """The [names] table, marked so that a template asking for a missing entry blames the design point."""


class MissingName(jinja2.UndefinedError):
    def __init__(self, name: str, message: str | None = None):
        super().__init__(message)
        self.name = name


class Undefined(jinja2.StrictUndefined):
    """Strict, and a missing [names] entry raises MissingName with the entry."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        if isinstance(self._undefined_obj, Names):
            self._undefined_exception = functools.partial(MissingName, str(self._undefined_name))


def um(value: float) -> str:
    return f"{value:g}u"


def environment(templates: Path = TEMPLATES) -> jinja2.Environment:
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates)),
        undefined=Undefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        autoescape=False,
    )
    env.filters["um"] = um
    return env


def common_modes(design: dict) -> dict[str, str]:
    """The input common mode and the delay bench's levels 5 mV either side of it, as SPICE numbers."""
    middle = common_mode(design)
    return {"common_mode": f"{middle:g}", "common_mode_low": f"{middle - 0.005:g}",
            "common_mode_high": f"{middle + 0.005:g}"}


def context(design: dict, source: str) -> dict:
    header = design["design"]
    return {
        "cell": header["cell"],
        "source": source,
        "ports": header["ports"],
        "devices": design["device"],
        "names": Names(design.get("names", {})),
        "design": header,
        **common_modes(design),
    }


def render_template(env: jinja2.Environment, name: str, values: dict) -> str:
    try:
        return env.get_template(name).render(values)
    except MissingName as error:
        raise NetlistError(f"{values['source']}: [names] has no {error.name}, which {name} needs") from error
    except jinja2.UndefinedError as error:
        raise NetlistError(f"{name}: {error.message}") from error
    except jinja2.TemplateError as error:
        raise NetlistError(f"{name}: {error}") from error


def check_cell(cell: str) -> None:
    if not cell or cell in (".", "..") or Path(cell).name != cell:
        raise NetlistError(f"cell name {cell!r} is not a plain name")


def render(cell: str, root: Path = Path("."), templates: Path = TEMPLATES) -> dict[Path, str]:
    check_cell(cell)
    source = Path("designs") / f"{cell}.toml"
    design = load_design(root / source)
    return render_point(design, source.as_posix(), cell, templates)


def render_point(design: dict, source: str, cell: str, templates: Path = TEMPLATES) -> dict[Path, str]:
    """The schematic and every bench of a design point, by path under the folder they go to."""
    check_design(design, source)
    if design["design"]["cell"] != cell:
        raise NetlistError(f"{source}: cell is {design['design']['cell']!r}, expected {cell!r}")

    env = environment(templates)
    values = context(design, source)
    outputs = {Path("cells") / f"{cell}.spice": render_template(env, f"{cell}.spice.j2", values)}
    for bench in sorted((templates / "benches").glob("*.sp.j2")):
        name = bench.name.removesuffix(".j2")
        outputs[Path("benches") / name] = render_template(env, f"benches/{bench.name}", values)
    return outputs


def write_point(design: dict, source: Path, cell: str, out: Path) -> list[Path]:
    """The views of a design point that is not the committed one, written under out."""
    for path in [out / "cells" / f"{cell}.spice", *sorted((out / "benches").glob("*.sp"))]:
        kit.clear_output(path)
    written = []
    for relative, text in render_point(design, source.as_posix(), cell).items():
        path = out / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(relative)
    return written


def write(cell: str, root: Path = Path("."), templates: Path = TEMPLATES, out: Path | None = None) -> list[Path]:
    # A build folder loses its views before rendering, so that a failed run leaves none of the last run behind.
    # The committed views stay until the new ones are rendered, since git holds them.
    if out is not None:
        check_cell(cell)
        for path in [out / "cells" / f"{cell}.spice", *sorted((out / "benches").glob("*.sp"))]:
            kit.clear_output(path)

    written = []
    for relative, text in render(cell, root, templates).items():
        path = (out if out is not None else root) / relative
        path.parent.mkdir(parents=True, exist_ok=True)

        # an unchanged view keeps its time stamp
        data = text.encode()
        if not path.is_file() or path.read_bytes() != data:
            path.write_bytes(data)
        written.append(relative)
    return written
