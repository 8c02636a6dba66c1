import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "baotrip_testctl.sv"
BENCH = "tb_baotrip_testctl"
RESET_BENCH = "tb_baotrip_testctl_reset"

CASE = re.compile(r"(\S+) (PASS|FAIL)( known miss)?")
FIGURE = re.compile(r"(\w+) = (\d+)")


class LogicError(Exception):
    pass


def read_results(text, figures=()):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicError("the bench printed nothing")

    last = FIGURE.fullmatch(lines[-1])
    if not last or last[1] != "failures":
        raise LogicError(f"the last line is not 'failures = N': {lines[-1]!r}")

    # The count must agree with the case lines, so a bench that miscounts is refused.
    verdicts = [match[2] for match in map(CASE.fullmatch, lines) if match]
    if not verdicts:
        raise LogicError("no case line")
    failed = verdicts.count("FAIL")
    if int(last[2]) != failed:
        raise LogicError(f"'failures = {last[2]}' against {failed} FAIL lines")

    values = {"failures": failed}
    for name in figures:
        found = [int(match[2]) for match in map(FIGURE.fullmatch, lines) if match and match[1] == name]
        if len(found) != 1:
            raise LogicError(f"'{name} = N' printed {len(found)} times")
        values[name] = found[0]
    return values


def run(bench, folder):
    binary = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
               str(ROOT / "rtl" / f"{bench}.sv"), str(DESIGN)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"{bench} did not compile:\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{bench} stopped with code {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench_output = run(BENCH, folder)
        bench = read_results(bench_output)
        reset_output = run(RESET_BENCH, folder)
        reset = read_results(reset_output, ["unknown_outputs"])
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Case lines only, because every 'name = number' line on stdout is read as a figure
    for name, output in ((BENCH, bench_output), (RESET_BENCH, reset_output)):
        for line in output.splitlines():
            if line.strip() and not FIGURE.fullmatch(line.strip()):
                print(f"# {name}: {line.strip()}")

    # Wrong levels in the reset test count as failures of the bench too
    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
