import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STEP = ("sky130hd", "baotrip_testctl", "base")
WORK_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# The stock flow stops on an unrouted net without counting them, so the count is read here.
UNROUTED_TCL = """\
read_db {odb}
set count 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net isSpecial]}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{ incr count }}
}}
puts "unrouted nets $count"
"""


class FlowError(RuntimeError):
    pass


def folders(work):
    return {name: Path(work, name, *STEP) for name in WORK_FOLDERS}


# READING

def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def metric(path, key):
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    if not isinstance(data, dict) or key not in data:
        raise FlowError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    return value


def count(path, key):
    value = metric(path, key)
    if value < 0 or value != int(value):
        raise FlowError(f"{key} in {path} is not a count: {value!r}")
    return int(value)


def slack(path, key):
    value = metric(path, key)

    # OpenSTA gives 1e30 where no path is constrained.
    if abs(value) >= 1e29:
        raise FlowError(f"{key} in {path} is {value:g}: no constrained path")
    return value


def unrouted(path):
    found = re.findall(r"^unrouted nets (\d+)$", _read(path), flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path} holds no single count of unrouted nets")
    return int(found[0])


def check_corners(path):
    text = _read(path)
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib$", text, flags=re.MULTILINE):
            raise FlowError(f"{path} shows no Liberty read for the {corner} corner")


def check_derate(path):
    text = _read(path)
    for side, bound in DERATE.items():
        found = re.findall(rf"^set_timing_derate -{side} ([0-9.]+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{path} holds no single {side} derate")
        factor = float(found[0])
        if (side == "early" and factor > bound) or (side == "late" and factor < bound):
            raise FlowError(f"{side} derate {factor} in {path} is weaker than {bound}")


def figures(work):
    """Violations and the worst slacks over both corners, from the flow's own reports."""
    paths = folders(work)
    route = paths["logs"] / "5_2_route.json"
    final = paths["logs"] / "6_report.json"
    check_corners(paths["logs"] / "6_report.log")
    check_derate(paths["results"] / "6_final.sdc")
    violations = (count(route, "detailedroute__route__drc_errors")
                  + count(route, "detailedroute__antenna__violating__nets")
                  + unrouted(paths["reports"] / "unrouted_nets.rpt"))
    return {
        "violations": violations,
        "setup_slack_ns": slack(final, "finish__timing__setup__ws"),
        "hold_slack_ns": slack(final, "finish__timing__hold__ws"),
    }


# RUNNING

def run(work, config, cores):
    work = Path(work).resolve()
    for name in WORK_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc hangs with a long TMPDIR, and an outer make must not pass its flags on.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"
    flow_home = environment.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    log = work / "flow.log"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={Path(config).resolve()}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(_read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log}:\n{tail}")

    paths = folders(work)
    script = work / "unrouted.tcl"
    script.write_text(UNROUTED_TCL.format(odb=paths["results"] / "6_final.odb"))
    with open(paths["reports"] / "unrouted_nets.rpt", "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=work,
                                env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError("counting unrouted nets failed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="baotrip_testctl through the stock OpenROAD flow")
    parser.add_argument("work", type=Path, help="output folder of the flow")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--read-only", action="store_true",
                        help="read the figures of a finished run without running the flow")
    args = parser.parse_args(argv)
    cores = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))

    try:
        if not args.read_only:
            run(args.work, args.config, cores)
        result = figures(args.work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
