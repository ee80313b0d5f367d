import tomllib
from numbers import Real
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
KINDS = {"nmos", "pmos"}
PINS = ("d", "g", "s", "b")

# sg13_lv_nmos and sg13_lv_pmos drawn minimums, in um
MIN_LENGTH = 0.13
MIN_FINGER_WIDTH = 0.15
TOLERANCE = 1e-9


class NetlistError(Exception):
    pass


def um(value: float) -> str:
    return f"{value:g}u"


def environment(templates: Path = TEMPLATES) -> jinja2.Environment:
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        autoescape=False,
    )
    env.filters["um"] = um
    return env


def load_design(path: Path) -> dict:
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError as error:
        raise NetlistError(f"design point missing: {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{path}: {error}") from error


def check_device(device: dict, index: int) -> None:
    if not isinstance(device, dict):
        raise NetlistError(f"device number {index + 1} is not a table")
    name = device.get("name")
    if not isinstance(name, str) or not name:
        raise NetlistError(f"device number {index + 1} has no name")
    label = f"device {name}"

    for key in ("kind", "pins", "w", "l", "ng"):
        if key not in device:
            raise NetlistError(f"{label} has no {key}")
    unknown = set(device) - {"name", "kind", "pins", "w", "l", "ng"}
    if unknown:
        raise NetlistError(f"{label} has unknown keys {sorted(unknown)}")
    if device["kind"] not in KINDS:
        raise NetlistError(f"{label} has kind {device['kind']!r}, expected nmos or pmos")

    pins = device["pins"]
    if not isinstance(pins, dict):
        raise NetlistError(f"{label} pins must be a table of d, g, s and b")
    for pin in PINS:
        if not isinstance(pins.get(pin), str) or not pins[pin]:
            raise NetlistError(f"{label} has no net on pin {pin}")
    extra = set(pins) - set(PINS)
    if extra:
        raise NetlistError(f"{label} has unknown pins {sorted(extra)}")

    width, length, fingers = device["w"], device["l"], device["ng"]
    for key, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, Real):
            raise NetlistError(f"{label} {key} is not a number")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise NetlistError(f"{label} ng must be a whole number of at least 1")
    if length < MIN_LENGTH - TOLERANCE:
        raise NetlistError(f"{label} l = {length} um is under {MIN_LENGTH} um")
    if width / fingers < MIN_FINGER_WIDTH - TOLERANCE:
        raise NetlistError(f"{label} finger width {width / fingers:g} um is under {MIN_FINGER_WIDTH} um")


def check_design(design: dict, path: Path | str) -> None:
    header = design.get("design")
    if not isinstance(header, dict):
        raise NetlistError(f"{path}: no [design] table")
    for key in ("cell", "ports"):
        if key not in header:
            raise NetlistError(f"{path}: [design] has no {key}")
    ports = header["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise NetlistError(f"{path}: ports must be a list of net names")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{path}: a port is listed twice")
    if not isinstance(design.get("names", {}), dict):
        raise NetlistError(f"{path}: [names] must be a table")

    devices = design.get("device")
    if not isinstance(devices, list) or not devices:
        raise NetlistError(f"{path}: no [[device]] entries")

    seen = set()
    for index, device in enumerate(devices):
        try:
            check_device(device, index)
        except NetlistError as error:
            raise NetlistError(f"{path}: {error}") from None
        if device["name"] in seen:
            raise NetlistError(f"{path}: device {device['name']} is named twice")
        seen.add(device["name"])

    used = {net for device in devices for net in device["pins"].values()}
    for port in ports:
        if port not in used:
            raise NetlistError(f"{path}: port {port} reaches no device")


def context(design: dict, source: str) -> dict:
    header = design["design"]
    return {
        "cell": header["cell"],
        "source": source,
        "ports": header["ports"],
        "devices": design["device"],
        "names": design.get("names", {}),
        "design": header,
    }


def render_template(env: jinja2.Environment, name: str, values: dict) -> str:
    try:
        return env.get_template(name).render(values)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"{name}: {error.message}") from error
    except jinja2.TemplateError as error:
        raise NetlistError(f"{name}: {error}") from error


def render(cell: str, root: Path = Path("."), templates: Path = TEMPLATES) -> dict[Path, str]:
    source = Path("designs") / f"{cell}.toml"
    design = load_design(root / source)
    check_design(design, source)
    if design["design"]["cell"] != cell:
        raise NetlistError(f"{source}: cell is {design['design']['cell']!r}, expected {cell!r}")

    env = environment(templates)
    values = context(design, source.as_posix())
    outputs = {Path("cells") / f"{cell}.spice": render_template(env, f"{cell}.spice.j2", values)}
    for bench in sorted((templates / "benches").glob("*.sp.j2")):
        name = bench.name.removesuffix(".j2")
        outputs[Path("benches") / name] = render_template(env, f"benches/{bench.name}", values)
    return outputs


def write(cell: str, root: Path = Path("."), templates: Path = TEMPLATES, out: Path | None = None) -> list[Path]:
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
