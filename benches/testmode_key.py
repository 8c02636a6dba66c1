"""Test-mode key clocked into the whole top cell, then a VDD swing through the test and normal trips."""

import numpy as np

from bench import ROOT, below_trip, load, report, run_deck
from baotrip.threshold import crossings

KEY = 0xB36D
BITS = 16
PERIOD = 250e-9      # s, tester clock
EDGE = 2e-9          # s, tester edges
POWER = 10e-6        # s, VDD ramp from 0 V
KEY_AT = 60e-6       # s, after the power-on reset has released
SWING_AT = 70e-6     # s
HIGH = 3.3           # V, the tester's supply before the swing
FLOOR = 2.95         # V, end of the tester's swing
LOW = 2.55           # V, below the normal trip so that the same run reads it
SLEW = 1e3           # V/s


def swing_end(low):
    return SWING_AT + (HIGH - low) / SLEW


FIXTURE = f"""
.include {ROOT / 'spice' / 'baotrip.spice'}
.include {ROOT / 'spice' / 'baotrip_analog.spice'}

Rsupply vsrc vdd 10
Rcore vccdsrc vccd 10
Xdut vdd 0 vccd resetn trim4 trim3 trim2 trim1 trim0 test tclk trip 0 0 baotrip

* OUTPUT LOADS
Rpullup vdd resetn 10k
Cresetn resetn 0 20p
Ctrip trip 0 5p

* CENTRE CODE
Rtrim4 trim4 0 10k
Rtrim3 trim3 0 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

* TESTER PINS
Rtest testsrc test 1k
Rtclk tclksrc tclk 1k
Ctest test 0 1p
Ctclk tclk 0 1p

* SUPPLIES
* VDD is switched on rather than ramped over a millisecond. At ff and 125 C the analog blocks
* need sub-nanosecond steps while VDD is below about 0.3 V, and a slow ramp spends minutes there.
Vcore vccdsrc 0 PWL(0 0 20u 0 30u {{vccd}})

.save v(vdd) v(vccd) v(trip) v(xdut.tm) v(xdut.tm_core) v(xdut.rst_n_core) v(xdut.xanalog.below)
.save v(xdut.xanalog.tap) v(xdut.xanalog.a) v(xdut.xanalog.b)
"""


def pwl(points):
    return " ".join(f"{when:.9g} {level}" for when, level in points)


def key_sources(count):
    """TCLK with count rising edges and TEST with the first count bits of the key, MSB first.

    TEST changes on the falling clock edges, half a period from each sampling edge."""
    clock, data = [(0, 0)], [(0, 0)]
    level = 0
    for index in range(count):
        start = KEY_AT + index * PERIOD
        bit = (KEY >> (BITS - 1 - index)) & 1
        if bit != level:
            data += [(start, "{vccd}" if level else 0), (start + EDGE, "{vccd}" if bit else 0)]
            level = bit
        rise = start + PERIOD / 2
        clock += [(rise, 0), (rise + EDGE, "{vccd}"), (start + PERIOD, "{vccd}"), (start + PERIOD + EDGE, 0)]
    if level:
        end = KEY_AT + count * PERIOD
        data += [(end, "{vccd}"), (end + EDGE, 0)]
    return f"Vtest testsrc 0 PWL({pwl(data)})\nVtclk tclksrc 0 PWL({pwl(clock)})\n"


def simulate(name, count, low):
    # The key's edges set the time step while it is clocked in. The step is held to 0.5 us
    # elsewhere, because the stage's xhigh_po segments reached a false solution on a longer step
    # while VCCD ramped. A flip-flop's storage node holds about 2 fC at 1.62 V, under the
    # default charge tolerance of 10 fC, so the step control would not see its error and a step
    # could flip every latch at once. The tolerance is 1 fC here.
    supply = f"Vsupply vsrc 0 PWL(0 0 {POWER:.6g} {HIGH} {SWING_AT:.6g} {HIGH} {swing_end(low):.6g} {low})\n"
    control = f".control\nset num_threads=1\nrun\nwrite {name}.raw\n.endc\n"
    body = (FIXTURE + supply + key_sources(count) + ".option chgtol=1e-15\n"
            + f".tran 0.2u {swing_end(low):.6g} 0 0.5u uic\n" + control)
    return load(run_deck(name, body))


def pin_crossings(raw, name, start):
    """Crossings of a node through half of VDD after start, as (time, +1 rising or -1 falling)."""
    signal = raw[name] - 0.5 * raw["v(vdd)"]
    return [(when, sense) for when, sense in crossings(raw["time"], signal, 0.0) if when >= start]


def at(raw, name, when):
    return float(np.interp(when, raw["time"], raw[name]))


def stays_low(raw, name, start, level):
    """The node falls below level after start and stays there to the end of the run."""
    after = raw["time"] >= start
    values = raw[name][after]
    below = values < level
    if not below.any():
        return False, float("nan")
    first = int(np.argmax(below))
    return bool(below[first:].all()), float(raw["time"][after][first] - start)


# FULL KEY
keyed = simulate("testmode_key", BITS, LOW)
vccd = keyed["v(vccd)"][-1]
ready = at(keyed, "v(xdut.rst_n_core)", KEY_AT)
if ready < 0.9 * vccd:
    print(f"# the controller is still held in reset at the key ({ready:.3f} V on its rst_n)")

# Test trip and pulse on the pin
# TRIP's own edge charges the pad through the supply's source resistance and dips VDD by about
# 10 mV, so both trips are read on BELOW, and TRIP gives the pulse alone.
decisions = pin_crossings(keyed, "v(xdut.xanalog.below)", SWING_AT)
decided = next((when for when, sense in decisions if sense > 0), None)
released = next((when for when, sense in decisions if sense < 0 and decided and when > decided), None)
vtest = below_trip(keyed, node="v(xdut.xanalog.below)", start=SWING_AT)
vnormal = below_trip(keyed, node="v(xdut.xanalog.below)", start=released + 1e-6) if released else float("nan")

edges = pin_crossings(keyed, "v(trip)", SWING_AT)
rises = [when for when, sense in edges if sense > 0]
falls = [when for when, sense in edges if sense < 0 and rises and when > rises[0]]
pulse = falls[0] - rises[0] if rises and falls else float("nan")
if len(rises) != 1:
    print(f"# TRIP rose {len(rises)} times on the swing")

# Clear by the detector's reset
# After the clear BELOW must stay low down to the tester's floor, and the same run must trip
# again lower down, at the normal trip.
cleared = False
if rises and falls:
    set_before = (at(keyed, "v(xdut.tm_core)", rises[0]) >= 0.9 * vccd
                  and at(keyed, "v(xdut.tm)", rises[0]) >= 0.9 * at(keyed, "v(vdd)", rises[0]))
    core_low, core_delay = stays_low(keyed, "v(xdut.tm_core)", rises[0], 0.1 * vccd)
    tm_low, tm_delay = stays_low(keyed, "v(xdut.tm)", rises[0], 0.1 * at(keyed, "v(vdd)", rises[0]))
    print(f"# test_mode falls {core_delay * 1e6:.2f} us and TM {tm_delay * 1e6:.2f} us after TRIP rises")
    normal = vnormal < FLOOR
    if not normal:
        print(f"# BELOW does not stay low down to the {FLOOR} V floor after the clear")
    cleared = set_before and core_low and tm_low and normal and len(rises) == 1

# PARTIAL KEY
partial = simulate("testmode_partial", BITS - 1, FLOOR)
powered = partial["v(vdd)"] >= 1.0
pin_high = bool((partial["v(trip)"][powered] > 0.5 * partial["v(vdd)"][powered]).any())

report(ratio_error_pct=(vtest / (1.125 * vnormal) - 1) * 100, pulse_us=pulse * 1e6, cleared=float(cleared),
       partial_trip_high=float(pin_high), vtest=vtest, vnormal=vnormal,
       partial_test_mode_max_v=partial["v(xdut.tm_core)"][partial["time"] >= KEY_AT].max())
