"""Power-on delay of the detector on a rising 1 V/ms ramp, against the timer model.

The model takes R_T and C_T from a run of the timer's own passives, and V_R, the charging
slope and the comparator's delay from a run of the timer with the bias cell, all at the
run's corner and temperature.
"""

import os
import re

import numpy as np

from bench import VDD, fail, load, measured, read, report, run_deck, simulate
from baotrip.model import ModelError, Timer
from baotrip.threshold import crossings, edge_time

LOW = 2.35             # V, below every falling trip, so reset is held before the ramp
START = 0.3e-3         # s, start of the 1 V/ms ramp
WINDOW = 2.3e-3        # s, run time after the rising trip, past the row's 2.0 ms
BLOCK_END = 2.6e-3     # s, timer block run
RELEASE = 50e-6        # s, RST falls in the timer block run
TEST_CURRENT = 1e-6    # A, into C_T in the passives run


# TIMER PASSIVES
# R_T and C_T are the timer's own resistor and capacitor lines, read from the netlist under
# test, so the run follows any change of their sizes.

def passives():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        text = open(netlist).read()
    except OSError as error:
        fail(f"cannot read the netlist {netlist}: {error.strerror}")
    block = re.search(r"(?ims)^\.subckt\s+baotrip_delay\b.*?^\.ends\b", text)
    if not block:
        fail(f"{netlist} has no baotrip_delay subcircuit")
    lines = re.findall(r"(?im)^X(?:RT|CT)\w*\s.*$", block.group(0))
    resistors = [line for line in lines if line.upper().startswith("XRT")]
    capacitors = [line for line in lines if line.upper().startswith("XCT")]
    if not resistors or not capacitors:
        fail(f"baotrip_delay in {netlist} has {len(resistors)} R_T and {len(capacitors)} C_T lines")
    body = (".subckt timer_passives VR CT VSS\n" + "\n".join(lines) + "\n.ends timer_passives\n"
            "Xpassives vr ct 0 timer_passives\nVr vr 0 1\n"
            f"Icharge 0 ct {TEST_CURRENT}\n.save v(ct) i(vr)\n.tran 0.1u 10u 0 0.1u uic\n"
            ".control\nset num_threads=1\nrun\nwrite passives.raw\n.endc\n")
    raw = read(run_deck("passives", body))
    time, charge = raw["time"], raw["v(ct)"]
    late = time >= 5e-6
    slope = np.polyfit(time[late], charge[late], 1)[0]
    return 1.0 / abs(raw["i(vr)"][-1]), TEST_CURRENT / slope


# TIMER BLOCK RUN
# The bias cell feeds VBP, RST is released once the bias runs, and C_T charges from 0 V.

BLOCK = f"""Rsupply vsrc vdd 10
Vsupply vsrc 0 PWL(0 0 1n 0.05 20u {{vdd}})
Xbias vdd 0 vbp vbn biasok baotrip_bias
Xdelay vdd 0 vbp rst dly rstd baotrip_delay
Cw_vbp vbp 0 25f
Vrst rsts 0 PWL(0 0 5u {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + 1e-6:.6g} 0)
Rrst rsts rst 10k
Rdly vdd dly 10k
Cload rstd 0 20f
.save v(vdd) v(rstd) v(xdelay.ct) v(xdelay.vr)
.tran 0.5u {BLOCK_END:.6g} 0 2u uic
.control
set num_threads=1
run
write timer.raw
.endc
"""


def timer_run():
    raw = load(run_deck("timer", BLOCK))
    time, charge, threshold = raw["time"], raw["v(xdelay.ct)"], raw["v(xdelay.vr)"]
    released = measured(edge_time, raw, "v(rstd)", 0.5, "fall", start=RELEASE, relative=True)
    crossed = [when for when, sense in crossings(time, charge - threshold, 0.0) if sense > 0 and when > RELEASE]
    if not crossed or np.isnan(released):
        fail("C_T never reaches V_R, or RSTD never falls, in the timer run")
    v_threshold = float(np.interp(crossed[0], time, threshold))

    # The slope is read over the middle of the charge, away from the release edge and the
    # crossing.
    span = (time > RELEASE + 0.2 * (crossed[0] - RELEASE)) & (time < RELEASE + 0.8 * (crossed[0] - RELEASE))
    slope = np.polyfit(time[span], charge[span], 1)[0]
    return v_threshold, slope, released - crossed[0], released - RELEASE


# DETECTOR ON THE RISING RAMP

def detector():
    top = START + (VDD - LOW) / 1e3
    body = (".param delay=1\n"
            f"Vsupply vsrc 0 PWL(0 0 1n 0.05 0.2m {LOW} {START:.6g} {LOW} {top:.6g} {VDD:.6g})\n"
            ".save v(vdd) v(resetn) v(xdut.below) v(xdut.a) v(xdut.b) v(xdut.tap)\n"
            f".tran 0.2u {START + 0.6e-3 + WINDOW:.6g} 0 1u uic\n")
    raw = simulate("rising", body)
    below = measured(edge_time, raw, "v(xdut.below)", 0.5, "fall", start=START, relative=True)
    if np.isnan(below):
        return float("nan")
    return measured(edge_time, raw, "v(resetn)", 0.5, "rise", start=below, relative=True) - below


r_threshold, c_timing = passives()
v_threshold, slope, comparator, block = timer_run()
try:
    timer = Timer({"r_threshold": r_threshold, "c_timing": c_timing, "v_threshold": v_threshold,
                   "slope": slope, "comparator_delay": comparator})
except ModelError as error:
    fail(f"timer model: {error}")
delay = detector()
model = timer.delay()
report(delay_ms=delay * 1e3, model_ms=model * 1e3, model_error_pct=(model / delay - 1) * 100,
       block_ms=block * 1e3, ratio=timer.ratio, r_threshold_mohm=r_threshold * 1e-6,
       c_timing_pf=c_timing * 1e12, v_threshold=v_threshold, i_threshold_na=timer.i_threshold * 1e9,
       i_charge_na=timer.i_charge * 1e9, comparator_us=comparator * 1e6)
