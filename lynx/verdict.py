import subprocess
import sys
from typing import NamedTuple

SIGNED = ("PASS", "OPEN")


class Verdict(NamedTuple):
    ok: bool
    message: str


def last_line(output: str) -> str:
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def judge(exit_code: int, output: str) -> Verdict:
    last = last_line(output)
    if exit_code != 0:
        return Verdict(False, f"exit {exit_code}, last line {last!r}")
    if not last:
        return Verdict(False, "no output, so no verdict")
    # signoff adds the design and a summary after the verdict word
    words = last.split()
    if words[0] == "SIGNOFF" and len(words) > 1 and words[1] in SIGNED:
        return Verdict(True, last)
    if words[0] == "SIGNOFF":
        return Verdict(False, f"verdict {last!r} is not signed off")
    return Verdict(False, f"no verdict line, output ends with {last!r}")


def run(command: list[str]) -> Verdict:
    try:
        process = subprocess.Popen(
            command,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
        )
    except OSError as error:
        return Verdict(False, f"cannot start {command[0]}: {error}")

    # tee while the run goes on
    captured = []
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        captured.append(line)
    return judge(process.wait(), "".join(captured))


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if arguments[:1] == ["--"]:
        arguments = arguments[1:]
    if not arguments:
        print("usage: python -m lynx.verdict -- COMMAND...", file=sys.stderr)
        return 2

    verdict = run(arguments)
    status = "ok" if verdict.ok else "BAD"
    print(f"verdict {status}: {' '.join(arguments)}: {verdict.message}", flush=True)
    return 0 if verdict.ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
