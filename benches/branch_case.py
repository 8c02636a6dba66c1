"""A power-up that once put the stage's xhigh_po segments on the kit model's false branch.

Mismatch sample 108 at tt and -40 C, code +1, with the card's coefficient restored, powered up
from a 50 mV step. It must read a falling trip. With the argument grids, the case is run again with the source's
first step moved by 0 to 23 mV, which shifts each run's time grid, and the runs that read no
trip are counted.
"""

import re
import sys

from bench import FOLDER, ROOT, below_trip, fail, report, simulate
from card import restored
from trim import header_at

SEED = 108
TEMP = -40.0
CODE = 1


def case_header():
    path = header_at(TEMP)
    text = open(path).read()
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^(\.option .*)\bseed=\d+", rf"\g<1>seed={SEED}", text)
    if switched != 1 or seeded != 1:
        fail("the header has no single mismatch switch and seed to set")
    path = FOLDER / "header_case.spice"
    path.write_text(text)
    return str(path)


def case(shift_mv=0.0):
    header = case_header()
    floor = 0.05 + shift_mv * 1e-3
    body = (f".param code={CODE}\n.include {ROOT / 'benches' / 'ramp.inc'}\n"
            f"Vsupply vsrc 0 PWL(0 0 1n {floor:g} {{tpower}} {{high}} {{tsettle}} {{high}} {{tfast}} {{top}} {{tlow}} {{low}})\n"
            ".tran 0.2u {tlow} 0 1u uic\n"
            ".save v(vdd) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n")
    raw = simulate(f"case_{shift_mv:g}", body, header, netlist=restored("card_cells", header), decided=True)
    return below_trip(raw)


def grids(count=24):
    # A run that the guard refuses, or that reads no trip, exits through fail().
    misses = 0
    for shift in range(count):
        try:
            print(f"# step {50 + shift} mV: falling trip {case(shift):.5f} V")
        except SystemExit:
            misses += 1
            print(f"# step {50 + shift} mV: no trip")
    report(runs=count, false_runs=misses)


if __name__ == "__main__":
    if sys.argv[1:] == ["grids"]:
        grids()
    elif sys.argv[1:]:
        fail(f"unknown arguments {' '.join(sys.argv[1:])}")
    else:
        report(vfall=case())
