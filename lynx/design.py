"""Design point loading and checks, shared by lynx netlist and the layout scripts."""

import re
import tomllib
from numbers import Real
from pathlib import Path

from lynx import textfile

# KLayout's own Python loads this module as well, so it and lynx.textfile use the standard library only.

KINDS = {"nmos", "pmos"}
PINS = ("d", "g", "s", "b")

# sg13_lv_nmos and sg13_lv_pmos drawn minimums, in um
MIN_LENGTH = 0.13
MIN_FINGER_WIDTH = 0.15
TOLERANCE = 1e-9

# input common mode of the benches where a design point names none, and the range a point may name, in V
COMMON_MODE = 0.9
COMMON_MODE_RANGE = (0.5, 1.1)

# keys of each table
TOP_KEYS = ("design", "names", "mirror", "energy", "sizer", "device")
DESIGN_KEYS = ("cell", "ports", "method", "tool", "tables", "note", "common_mode")
TEXT_KEYS = ("method", "tool", "tables", "note")
MIRROR_KEYS = ("pairs", "self")
ENERGY_KEYS = ("charges",)
DEVICE_KEYS = ("name", "kind", "pins", "w", "l", "ng")

PLACE = re.compile(r"^(?P<reason>.*) \(at line (?P<line>\d+), column (?P<column>\d+)\)$", re.S)
END = re.compile(r"^(?P<reason>.*) \(at end of document\)$", re.S)


class DesignError(Exception):
    pass


# loading

def decode_error(path: Path | str, text: str, error: tomllib.TOMLDecodeError) -> str:
    message = str(error)
    found = PLACE.match(message)
    if found:
        return f"{path}:{found['line']}: {found['reason']} (column {found['column']})"

    # tomllib gives no line for a file that stops inside a value, so take its last line that holds text
    found = END.match(message)
    if found:
        line = len(text.rstrip().splitlines()) or 1
        return f"{path}:{line}: {found['reason']} where the file ends"
    return f"{path}: {message}"


def load(path: Path | str) -> dict:
    text = textfile.read(path, "design point", "a design point", DesignError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(decode_error(path, text, error)) from error


# checks

def unknown(table: dict, allowed: tuple[str, ...], label: str, path: Path | str) -> None:
    extra = [key for key in table if key not in allowed]
    if extra:
        keys = ", ".join(extra)
        plural = "keys" if len(extra) > 1 else "key"
        raise DesignError(f"{path}: {label} has unknown {plural} {keys}, expected one of {', '.join(allowed)}")


def optional_table(design: dict, key: str, path: Path | str) -> dict:
    table = design.get(key, {})
    if not isinstance(table, dict):
        raise DesignError(f"{path}: [{key}] must be a table")
    return table


def check_device(device: dict, index: int) -> None:
    if not isinstance(device, dict):
        raise DesignError(f"device number {index + 1} is not a table")
    name = device.get("name")
    if not isinstance(name, str) or not name:
        raise DesignError(f"device number {index + 1} has no name")
    label = f"device {name}"

    for key in DEVICE_KEYS:
        if key not in device:
            raise DesignError(f"{label} has no {key}")
    extra = set(device) - set(DEVICE_KEYS)
    if extra:
        raise DesignError(f"{label} has unknown keys {sorted(extra)}")
    if device["kind"] not in KINDS:
        raise DesignError(f"{label} has kind {device['kind']!r}, expected nmos or pmos")

    pins = device["pins"]
    if not isinstance(pins, dict):
        raise DesignError(f"{label} pins must be a table of d, g, s and b")
    for pin in PINS:
        if not isinstance(pins.get(pin), str) or not pins[pin]:
            raise DesignError(f"{label} has no net on pin {pin}")
    extra = set(pins) - set(PINS)
    if extra:
        raise DesignError(f"{label} has unknown pins {sorted(extra)}")

    width, length, fingers = device["w"], device["l"], device["ng"]
    for key, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, Real):
            raise DesignError(f"{label} {key} is not a number")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignError(f"{label} ng must be a whole number of at least 1")
    if length < MIN_LENGTH - TOLERANCE:
        raise DesignError(f"{label} l = {length} um is under {MIN_LENGTH} um")
    if width / fingers < MIN_FINGER_WIDTH - TOLERANCE:
        raise DesignError(f"{label} finger width {width / fingers:g} um is under {MIN_FINGER_WIDTH} um")


def check_keys(design: dict, path: Path | str) -> None:
    """Unknown keys of the tables that are present, for readers that take only some of them."""
    unknown(design, TOP_KEYS, "the top level", path)
    header = design.get("design", {})
    if isinstance(header, dict):
        unknown(header, DESIGN_KEYS, "[design]", path)
    unknown(optional_table(design, "mirror", path), MIRROR_KEYS, "[mirror]", path)
    unknown(optional_table(design, "energy", path), ENERGY_KEYS, "[energy]", path)


def check(design: dict, path: Path | str) -> None:
    check_keys(design, path)

    # header
    header = design.get("design")
    if not isinstance(header, dict):
        raise DesignError(f"{path}: no [design] table")
    for key in ("cell", "ports"):
        if key not in header:
            raise DesignError(f"{path}: [design] has no {key}")
    if not isinstance(header["cell"], str) or not header["cell"]:
        raise DesignError(f"{path}: [design] cell must be a cell name")
    for key in TEXT_KEYS:
        if key in header and not isinstance(header[key], str):
            raise DesignError(f"{path}: [design] {key} must be text")
    common_mode(design, path)
    ports = header["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise DesignError(f"{path}: ports must be a list of net names")
    if len(set(ports)) != len(ports):
        raise DesignError(f"{path}: a port is listed twice")

    # tables read by the capacitance table and the energy check
    names = optional_table(design, "names", path)

    # devices
    devices = design.get("device")
    if not isinstance(devices, list) or not devices:
        raise DesignError(f"{path}: no [[device]] entries")
    seen = set()
    for index, device in enumerate(devices):
        try:
            check_device(device, index)
        except DesignError as error:
            raise DesignError(f"{path}: {error}") from None
        if device["name"] in seen:
            raise DesignError(f"{path}: device {device['name']} is named twice")
        seen.add(device["name"])

    # nets
    used = {net for device in devices for net in device["pins"].values()}
    for port in ports:
        if port not in used:
            raise DesignError(f"{path}: port {port} reaches no device")
    for name, net in names.items():
        if not isinstance(net, str) or not net:
            raise DesignError(f"{path}: [names] {name} must be a net name, not {net!r}")
        if net not in used:
            raise DesignError(f"{path}: [names] {name} is net {net}, which no device reaches")


def common_mode(design: dict, path: Path | str = "design point") -> float:
    """The input common mode of the benches, in V."""
    value = design.get("design", {}).get("common_mode", COMMON_MODE)
    low, high = COMMON_MODE_RANGE
    if isinstance(value, bool) or not isinstance(value, Real) or not low <= value <= high:
        raise DesignError(f"{path}: [design] common_mode must be a voltage from {low:g} V to {high:g} V, "
                          f"not {value!r}")
    return float(value)


def read(path: Path | str) -> dict:
    design = load(path)
    check(design, path)
    return design
