import argparse
import os
import re
import subprocess
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from lynx import kit

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
HEADER = "#%lvsdb-klayout"
VIEW = "schematic.spice"
DECK_OUTPUT = "deck.out"
DECK_MATCH = "Congratulations! Netlists match."
DECK_MISMATCH = "Netlists don't match"
SHOWN = 12
KINDS = {
    "circuit": "circuit",
    "device": "device",
    "net": "net",
    "pin": "pin",
    "subcircuit": "subcircuit",
    "error": "log error",
}

TIES = {"ptap1", "ntap1"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
UNSAFE = re.compile(r"[^\w./+@%:,-]")

# report format keys
SECTIONS = {
    "J": "layout", "layout": "layout",
    "H": "reference", "reference": "reference",
    "Z": "xref", "xref": "xref",
    "V": "version", "version": "version",
    "B": "description", "description": "description",
}
ENTRIES = {
    "N": "net", "net": "net",
    "P": "pin", "pin": "pin",
    "D": "device", "device": "device",
    "X": "subcircuit", "circuit": "subcircuit",
}
STATUS = {
    "1": "match", "match": "match",
    "0": "mismatch", "mismatch": "mismatch",
    "X": "no match", "nomatch": "no match",
    "W": "matched with a warning on parameters or ambiguity", "warning": "matched with a warning on parameters or ambiguity",
    "S": "skipped", "skipped": "skipped",
}
LEVELS = {"I": "info", "info": "info", "W": "warning", "warning": "warning", "E": "error", "error": "error"}
CIRCUIT_KEYS = {"X", "circuit"}
LOG_KEYS = {"L", "log"}
ENTRY_KEYS = {"M", "entry"}
MESSAGE_KEYS = {"B", "description"}
NAME_KEYS = {"I", "name"}

TOKENS = re.compile(
    r"(?P<space>[ \t\r\n,]+)"
    r"|(?P<comment>#[^\n]*)"
    r"|(?P<open>\()"
    r"|(?P<close>\))"
    r"|(?P<quoted>'(?:[^'\\\n]|\\.)*'|\"(?:[^\"\\\n]|\\.)*\")"
    r"|(?P<number>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w$.]))"
    r"|(?P<word>[\w$.]+|\*)"
)


class LvsError(Exception):
    pass


class Mismatch(LvsError):
    pass


@dataclass
class Node:
    key: str | None
    line: int
    items: list = field(default_factory=list)

    def nodes(self, keys: set[str]) -> list["Node"]:
        return [item for item in self.items if isinstance(item, Node) and item.key in keys]


# report tree

def unquote(text: str) -> str:
    if text[:1] in "'\"":
        return re.sub(r"\\(.)", r"\1", text[1:-1])
    return text


def parse(text: str, path: Path) -> list:
    top = Node(None, 0)
    stack = [top]
    position = 0
    line = 1
    while position < len(text):
        found = TOKENS.match(text, position)
        if not found:
            raise LvsError(f"{path}:{line}: cannot read the report at {text[position:position + 20]!r}")
        kind, value = found.lastgroup, found.group()
        end = found.end()

        if kind == "open":
            node = Node(None, line)
            stack[-1].items.append(node)
            stack.append(node)
        elif kind == "close":
            if len(stack) == 1:
                raise LvsError(f"{path}:{line}: closing bracket without an opening one")
            stack.pop()
        elif kind in ("word", "number", "quoted"):
            # a key is a word glued to its bracket, so 'sense_latch ()' stays a name and an empty slot
            if kind == "word" and text.startswith("(", end):
                node = Node(value, line)
                stack[-1].items.append(node)
                stack.append(node)
                end += 1
            else:
                stack[-1].items.append(unquote(value))

        line += value.count("\n")
        position = end

    if len(stack) > 1:
        raise LvsError(f"{path}: report ends inside the bracket opened on line {stack[-1].line}, so it is truncated")
    return top.items


def read_report(path: Path) -> dict[str, Node]:
    if not path.is_file():
        raise LvsError(f"{path}: report missing")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise LvsError(f"{path}: report is not text: {error}") from error
    first = text.lstrip().split("\n", 1)[0].strip()
    if first != HEADER:
        raise LvsError(f"{path}: first line is {first[:40]!r}, not the {HEADER} header")

    sections = {}
    for item in parse(text, path):
        if not isinstance(item, Node) or item.key not in SECTIONS:
            shown = item.key if isinstance(item, Node) else item
            raise LvsError(f"{path}: unknown top-level item {shown!r}")
        name = SECTIONS[item.key]
        if name in sections:
            raise LvsError(f"{path}:{item.line}: second {name} section")
        sections[name] = item
    for name in ("layout", "reference", "xref"):
        if name not in sections:
            raise LvsError(f"{path}: {name} section missing, so the report is truncated or not from an LVS run")
    return sections


# names for messages

def label(node: Node, fallback: str) -> str:
    for named in node.nodes(NAME_KEYS):
        if named.items and isinstance(named.items[0], str):
            return named.items[0]
    return fallback


def circuit_names(section: Node, circuit: str | None) -> dict[str, dict[str, str]]:
    names = {"net": {}, "pin": {}, "device": {}, "subcircuit": {}}
    if circuit is None:
        return names
    found = [node for node in section.nodes(CIRCUIT_KEYS) if node.items and node.items[0] == circuit]
    if not found:
        return names
    body = found[0].items[1:]

    for node in body:
        if not isinstance(node, Node) or not node.items or not isinstance(node.items[0], str):
            continue
        number = node.items[0]
        if node.key in ("N", "net"):
            names["net"][number] = label(node, f"${number}")
        elif node.key in ("D", "device"):
            model = node.items[1] if len(node.items) > 1 and isinstance(node.items[1], str) else ""
            model = re.sub(r"^D\$|\$\d+$", "", model)
            names["device"][number] = label(node, f"${number}") + (f" ({model})" if model else "")
        elif node.key in ("X", "circuit"):
            names["subcircuit"][number] = label(node, f"#{number}")

    # pins are counted by their place in the circuit
    pins = [node for node in body if isinstance(node, Node) and node.key in ("P", "pin")]
    for index, pin in enumerate(pins):
        net = pin.items[0] if pin.items and isinstance(pin.items[0], str) else ""
        names["pin"][str(index)] = label(pin, names["net"].get(net, f"#{index}"))
    return names


# verdict from the report

def side(item, path: Path, where: int) -> str | None:
    if isinstance(item, str):
        return item
    if isinstance(item, Node) and item.key is None and not item.items:
        return None
    raise LvsError(f"{path}:{where}: expected a name or (), found {item!r}")


def status_and_message(items: list, path: Path, where: int) -> tuple[str | None, str]:
    status = None
    message = ""
    for item in items:
        if isinstance(item, str):
            if item not in STATUS or status is not None:
                raise LvsError(f"{path}:{where}: unexpected {item!r}")
            status = STATUS[item]
        elif item.key in MESSAGE_KEYS:
            message = " ".join(part for part in item.items if isinstance(part, str))
        else:
            raise LvsError(f"{path}:{item.line}: unexpected {item.key or '()'} in a comparison entry")
    return status, message


def log_errors(log: Node, path: Path) -> list[str]:
    found = []
    for entry in log.items:
        if not isinstance(entry, Node) or entry.key not in ENTRY_KEYS or not entry.items:
            raise LvsError(f"{path}:{log.line}: unreadable log entry in the comparison")
        level = LEVELS.get(entry.items[0]) if isinstance(entry.items[0], str) else None
        if level is None:
            raise LvsError(f"{path}:{entry.line}: log entry without a level")
        if level == "error":
            texts = [" ".join(part for part in item.items if isinstance(part, str)) for item in entry.nodes(MESSAGE_KEYS)]
            found.append("; ".join(texts) or "error without text")
    return found


def compare_report(path: Path, top: str) -> list[tuple[str, str]]:
    sections = read_report(path)
    xref = sections["xref"]
    problems = []
    top_seen = False
    top_devices = 0

    for item in xref.items:
        if isinstance(item, Node) and item.key in LOG_KEYS:
            problems += [("error", text) for text in log_errors(item, path)]
            continue
        if not isinstance(item, Node) or item.key not in CIRCUIT_KEYS or len(item.items) < 2:
            raise LvsError(f"{path}:{getattr(item, 'line', '?')}: unexpected item in the cross reference")

        layout = side(item.items[0], path, item.line)
        reference = side(item.items[1], path, item.line)
        details = []
        plain = []
        for part in item.items[2:]:
            wanted = isinstance(part, Node) and part.key in LOG_KEYS | {"Z", "xref"}
            (details if wanted else plain).append(part)
        status, message = status_and_message(plain, path, item.line)
        circuit = f"circuit {layout or '()'} / {reference or '()'}"

        if layout == top:
            top_seen = True
            if reference is None or reference.lower() != top.lower():
                problems.append(("circuit", f"layout circuit {top} has no schematic circuit of that name"))
        elif layout is None or reference is None:
            problems.append(("circuit", f"{circuit} exists on one side only"))
        if status != "match":
            problems.append(("circuit", f"{circuit}: {status or 'not compared'}" + (f", {message}" if message else "")))

        layout_names = circuit_names(sections["layout"], layout)
        schematic_names = circuit_names(sections["reference"], reference)
        for detail in details:
            if detail.key in LOG_KEYS:
                problems += [("error", text) for text in log_errors(detail, path)]
                continue
            for entry in detail.items:
                if not isinstance(entry, Node) or entry.key not in ENTRIES or len(entry.items) < 2:
                    raise LvsError(f"{path}:{detail.line}: unreadable entry in the comparison of {circuit}")
                kind = ENTRIES[entry.key]
                layout_id = side(entry.items[0], path, entry.line)
                schematic_id = side(entry.items[1], path, entry.line)
                state, text = status_and_message(entry.items[2:], path, entry.line)
                if layout == top and kind == "device" and state == "match" and layout_id and schematic_id:
                    top_devices += 1
                if state == "match":
                    continue
                layout_shown = layout_names[kind].get(layout_id, layout_id) if layout_id else "()"
                schematic_shown = schematic_names[kind].get(schematic_id, schematic_id) if schematic_id else "()"
                verdict = f"{kind} {layout_shown} / {schematic_shown}: {state or 'not compared'}"
                problems.append((kind, verdict + (f", {text}" if text else "")))

    if not top_seen:
        raise LvsError(f"{path}: no comparison of layout circuit {top}, so no verdict")
    if not problems and top_devices == 0:
        raise LvsError(f"{path}: circuit {top} matched without a single device pair, so no verdict")
    return problems


# verdict from the deck log

def deck_verdict(path: Path) -> bool:
    if not path.is_file():
        raise LvsError(f"{path}: deck log missing")
    text = path.read_text(errors="replace")
    match = DECK_MATCH in text
    mismatch = DECK_MISMATCH in text
    if match == mismatch:
        raise LvsError(f"{path}: deck log has {'both verdicts' if match else 'no verdict'}")
    return match


def judge(report: Path, log: Path, top: str) -> str:
    problems = compare_report(report, top)
    deck_match = deck_verdict(log)
    if deck_match == bool(problems):
        said = "match" if deck_match else "mismatch"
        found = "a mismatch" if problems else "a match"
        raise LvsError(f"{log} says {said} but {report} shows {found}")
    if problems:
        counts = Counter(kind for kind, _ in problems)
        summary = ", ".join(f"{counts[kind]} {KINDS[kind]}{'s' * (counts[kind] > 1)}" for kind in KINDS if counts[kind])
        order = list(KINDS)
        problems.sort(key=lambda problem: order.index(problem[0]))
        lines = [f"{report}: layout {top} does not match the schematic ({summary})"]
        lines += [f"  {text}" for _, text in problems[:SHOWN]]
        if len(problems) > SHOWN:
            lines.append(f"  and {len(problems) - SHOWN} more")
        raise Mismatch("\n".join(lines))
    return f"layout {top} matches the schematic, report {report}"


# schematic as the deck reads it

def read_wells(path: Path) -> list[dict]:
    try:
        with open(path, "rb") as file:
            wells = tomllib.load(file).get("well")
    except FileNotFoundError as error:
        raise LvsError(f"{path}: wells of the layout missing") from error
    except tomllib.TOMLDecodeError as error:
        raise LvsError(f"{path}: {error}") from error
    if not isinstance(wells, list) or not wells:
        raise LvsError(f"{path}: no [[well]] entries")
    keys = {"net", "supply", "tie", "area_um2", "perimeter_um", "devices"}
    for number, well in enumerate(wells, 1):
        if not isinstance(well, dict) or set(well) != keys:
            raise LvsError(f"{path}: well {number} must have exactly the keys {sorted(keys)}")
        if well["tie"] not in TIES or not well["area_um2"] > 0 or not well["perimeter_um"] > 0:
            raise LvsError(f"{path}: well {well['net']} has a bad tie, area or perimeter")
    return wells


def tie_wells(lines: list[str], wells: list[dict], source: Path) -> list[str]:
    """Bulk of each MOS on its well's net, and one tie device from each well to its supply."""
    owner = {}
    for well in wells:
        for name in well["devices"]:
            if name.lower() in owner:
                raise LvsError(f"{source}: device {name} is in two wells")
            owner[name.lower()] = well
    placed = set()
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if line[:1] in ("m", "M") and len(words) >= 6:
            name = words[0][1:].lower()
            if name not in owner:
                raise LvsError(f"{source}:{index + 1}: device {words[0][1:]} is in no well of the layout")
            well = owner[name]
            if words[4] != well["supply"]:
                raise LvsError(f"{source}:{index + 1}: bulk {words[4]} of {words[0][1:]} is not {well['supply']}")
            words[4] = well["net"]
            line = " ".join(words)
            placed.add(name)
        elif words[:1] and words[0].lower() == ".ends":
            for well in wells:
                out.append(f"R{well['net']} {well['supply']} {well['net']} {well['tie']} "
                           f"A={well['area_um2']:.6g}p P={well['perimeter_um']:.6g}u")
        out.append(line)
    missing = sorted(set(owner) - placed)
    if missing:
        raise LvsError(f"{source}: the layout's wells name devices the schematic lacks: {missing}")
    return out


def lvs_view(text: str, source: Path, wells: list[dict] | None = None) -> str:
    # the kit's LVS reader only makes devices of M lines, and an X line to an unknown
    # subcircuit becomes an empty box that is flattened away, so the devices would vanish
    defined = {name.lower() for name in SUBCKT.findall(text)}
    lines = text.splitlines()
    out = list(lines)
    for index, line in enumerate(lines):
        if line[:1] not in ("x", "X"):
            continue
        statement = line
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            statement += " " + follow[1:]
        words = [word for word in re.sub(r"\s*=\s*", "=", statement).split() if "=" not in word]
        model = words[-1].lower()
        if model in MOS_MODELS:
            if len(words) != 6:
                raise LvsError(f"{source}:{index + 1}: {words[-1]} takes four nets, found {len(words) - 2}")
            out[index] = "M" + line[1:]
        elif model not in defined:
            raise LvsError(f"{source}:{index + 1}: subcircuit {words[-1]} is neither a kit MOS nor defined in the file")
    if wells is not None:
        out = tie_wells(out, wells, source)
    return "\n".join(out) + "\n"


# deck run

def stale_files(run_dir: Path, stem: str) -> list[Path]:
    named = [f"{stem}.lvsdb", f"{stem}.log", f"{stem}_extracted.cir", VIEW, DECK_OUTPUT]
    return [run_dir / name for name in named] + sorted(run_dir.glob("lvs_run_*.log"))


def last_line(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def run(gds: Path, schematic: Path, top: str, run_dir: Path, python: str | None, wells: Path | None = None) -> str:
    if not python:
        raise LvsError("PYTHON_EXE is not set, and the kit's LVS runner needs a Python with the klayout module")
    for path, what in ((gds, "layout"), (schematic, "schematic")):
        if not path.is_file():
            raise LvsError(f"{path}: {what} missing")
    try:
        deck = kit.kit_file(DECK)
        env = kit.run_env()
    except kit.KitError as error:
        raise LvsError(str(error)) from error

    # the runner hands these paths to a shell without quotes
    for path in (deck, gds, run_dir):
        if UNSAFE.search(str(path.resolve())):
            raise LvsError(f"{path}: the kit's LVS runner cannot take a path with spaces or shell characters")

    run_dir.mkdir(parents=True, exist_ok=True)
    stem = gds.name.split(".")[0]
    for path in stale_files(run_dir, stem):
        path.unlink(missing_ok=True)

    view = run_dir / VIEW
    view.write_text(lvs_view(schematic.read_text(), schematic, read_wells(wells) if wells else None))

    command = [
        python,
        str(deck),
        f"--layout={gds.resolve()}",
        f"--netlist={view.resolve()}",
        f"--topcell={top}",
        "--run_mode=deep",
        f"--run_dir={run_dir.resolve()}",
    ]
    output = run_dir / DECK_OUTPUT
    try:
        done = subprocess.run(
            command,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
        )
    except OSError as error:
        raise LvsError(f"cannot start {python}: {error}") from error
    output.write_text(done.stdout)
    if done.returncode != 0:
        raise LvsError(f"{output}: kit LVS runner exit {done.returncode}, last line {last_line(done.stdout)!r}")

    return judge(run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log", top)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m lynx.klayout_lvs",
        description="Run the kit's KLayout LVS deck and judge its report",
    )
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--run-dir", required=True, type=Path)
    parser.add_argument("--wells", type=Path, help="wells and ties written by the layout script")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE"), help="Python with the klayout module (default: $PYTHON_EXE)")
    arguments = parser.parse_args(argv)

    try:
        message = run(arguments.gds, arguments.schematic, arguments.top, arguments.run_dir, arguments.python, arguments.wells)
    except LvsError as error:
        print(f"klayout-lvs: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"klayout-lvs: {message}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
