import os
import re

import numpy as np

from bench import FOLDER, TARGET, TEMP, VDD, fail, read, report, run_deck
from model import BALANCE, LOAD, SENSING, comparator_and_stage, divider
from baotrip.model import BOLTZMANN, KELVIN

PROBE_CURRENT = 1e-6       # A, through every lone resistor and switch
SEGMENT = "sky130_fd_pr__res_xhigh_po W=1.41 L=14.51"   # one segment of the stage
SWITCH = "sky130_fd_pr__nfet_g5v0d10v5 W=0.99 L=0.5 ad=0.287 as=0.287 pd=2.56 ps=2.56"   # XML0 of the divider
WIDTH = 1.41               # um, body width of the stand-in divider
CALIBRATION = (100.0, 400.0)   # um, body lengths that fit resistance against length
BRACKET = 0.15             # V, each side of the first guess of the trip
RESOLUTION = 10e-6         # V, of the bias search
MARGIN = 0.5e-3            # V, steps above the switching point to a released operating point
ATTEMPTS = 10
SWEEP = "dec 20 0.1 100meg"
CHECK_SWEEP = "dec 5 1 1meg"
LOW_FREQUENCY = 1.0        # Hz, lower end of the integral
OUTPUT = "v(xcomparator.first)"

XHIGH_PO = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_xhigh_po(?:_\dp\d\d)?)\s(.*)$")

# Stage, bias cell and comparator as in baotrip_analog with the output stage as the load, fed
# by two xhigh_po bodies that have the real divider's tap ratio and Thevenin resistance.
# Every operating point starts with gmin stepping, because a direct Newton start put one node
# of the bias resistors at -1.4e9 V at fast_hot.
FRONT_END = """.options noopiter
XRtop vdd tap 0 {top}
XRbottom tap 0 0 {bottom}
""" + SENSING


def value(raw, name):
    return float(np.real(raw[name][0]))


def checked(raw, vdd, name):
    """An operating point, refused when any node lies outside the supply range."""
    for variable in raw.variables:
        if variable.startswith("v(") and not -0.5 <= value(raw, variable) <= vdd + 0.5:
            fail(f"{variable} is {value(raw, variable):.4g} V with VDD at {vdd:.6f} V in {name}, a false solution")
    return raw


def spectrum(path, name):
    """Frequency with output and input noise in V^2/Hz, refused when any point is negative or nan."""
    raw = read(path)
    frequency = np.real(raw["frequency"])
    output, referred = np.real(raw["onoise_spectrum"]), np.real(raw["inoise_spectrum"])
    bad = ~(np.isfinite(output) & np.isfinite(referred) & (output > 0) & (referred > 0))
    if bad.any():
        fail(f"{name}: {bad.sum()} of {len(frequency)} noise points are negative or nan, "
             f"the first at {frequency[bad][0]:.3g} Hz")
    return frequency, output, referred


def noise_control(name, output, source, sweep, extra=""):
    """Operating point and .noise in squared units; the spectrum goes to name.raw."""
    return (f".control\nset num_threads=1\nset sqrnoise\nop\nwrite {name}_op.raw\n"
            f"noise {output} {source} {sweep}\nsetplot noise1\nwrite {name}.raw\n{extra}.endc\n")


def integral(frequency, density, low, high):
    """Integral of a density from low to high, taken as a power law between sweep points."""
    if not frequency[0] <= low < high <= frequency[-1]:
        fail(f"the band from {low:.3g} to {high:.3g} Hz leaves the sweep")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    spans = np.log(points[1:] / points[:-1])
    growth = np.diff(np.log(values)) + spans
    factor = np.ones_like(growth)
    curved = np.abs(growth) > 1e-12
    factor[curved] = np.expm1(growth[curved]) / growth[curved]
    return float(np.sum(values[:-1] * points[:-1] * spans * factor))


# XHIGH_PO COMPANIONS

def geometry(match):
    """Model and parameters of one xhigh_po instance, without its comment."""
    parameters = re.split(r"[$;]", match.group(6))[0].split()
    if not all(re.fullmatch(r"[a-z]+=[0-9.e+-]+", item, re.I) for item in parameters):
        fail(f"xhigh_po instance {match.group(1)} has parameters that are not plain numbers: {match.group(6)}")
    return " ".join([match.group(5).lower()] + sorted(item.lower() for item in parameters))


def geometries(text):
    return {geometry(match) for match in map(XHIGH_PO.match, text.splitlines()) if match}


def key(text):
    """The geometry of a model with its parameters, as written after the nodes."""
    return geometry(XHIGH_PO.match(f"xbody n1 n2 n3 {text}"))


def companions(text, values):
    """text with the thermal noise of every xhigh_po body put back.

    The kit's body is a behavioural resistor, which .noise treats as silent. A plain resistor
    of the instance's resistance beside it adds 4kT/R of noise current, and a noiseless VCCS
    of -1/R takes its conductance out again, so DC, AC and transient are unchanged."""
    lines = text.splitlines()
    result = []
    for index, line in enumerate(lines):
        result.append(line)
        match = XHIGH_PO.match(line)
        if not match:
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            fail(f"xhigh_po instance {match.group(1)} continues on a '+' line")
        name, plus, minus = match.group(1), match.group(2), match.group(3)
        if geometry(match) not in values:
            fail(f"xhigh_po instance {match.group(1)} has no measured resistance")
        resistance = values[geometry(match)]
        result.append(f"R{name}_noise {plus} {minus} {resistance:.8g}")
        result.append(f"G{name}_noise {plus} {minus} {plus} {minus} {-1 / resistance:.8g}")
    return "\n".join(result) + "\n"


def resistances(texts):
    """Resistance of each geometry at the probe current, from one operating point."""
    texts = sorted(texts)
    body = "".join(f"Iprobe{index} 0 probe{index} DC {PROBE_CURRENT:g}\nXbody{index} probe{index} 0 0 {text}\n"
                   for index, text in enumerate(texts))
    raw = read(run_deck("resistances", body + ".control\nset num_threads=1\nop\nwrite resistances.raw\n.endc\n"))
    values = {}
    for index, text in enumerate(texts):
        voltage = value(raw, f"v(probe{index})")
        if not 0 < voltage < 5:
            fail(f"{text} reads {voltage:.4g} V at {PROBE_CURRENT:g} A, a false solution")
        values[key(text)] = voltage / PROBE_CURRENT
    return values


def with_netlist(netlist, name, body):
    """run_deck on another copy of the cells' netlist."""
    saved = os.environ["SIGNOFF_NETLIST"]
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    try:
        return run_deck(name, body)
    finally:
        os.environ["SIGNOFF_NETLIST"] = saved


# CHECKS

def resistor_check(values):
    """Noise density of one lone stage segment over sqrt(4kTR), bare and with its companion."""
    ratios = []
    for name, lines in (("bare", f"Xsegment probe 0 0 {SEGMENT}\n"),
                        ("companion", companions(f"Xsegment probe 0 0 {SEGMENT}", values))):
        body = f"Iprobe 0 probe DC {PROBE_CURRENT:g} AC 1\n{lines}" + noise_control(
            f"segment_{name}", "v(probe)", "Iprobe", CHECK_SWEEP)
        path = run_deck(f"segment_{name}", body)
        resistance = value(read(FOLDER / f"segment_{name}_op.raw"), "v(probe)") / PROBE_CURRENT
        _, output, _ = spectrum(path, f"segment_{name}")
        ratios.append(float(np.sqrt(np.median(output) / (4 * BOLTZMANN * (TEMP + KELVIN) * resistance))))
    return ratios


def switch_check():
    """Points of negative noise density on a lone fully-on divider switch."""
    body = (f"Iprobe 0 drain DC {PROBE_CURRENT:g} AC 1\nVgate gate 0 {VDD:g}\nXswitch drain gate 0 0 {SWITCH}\n"
            + noise_control("switch", "v(drain)", "Iprobe", CHECK_SWEEP))
    density = np.real(read(run_deck("switch", body))["onoise_spectrum"])
    return int((density < 0).sum()), len(density)


# STAND-IN DIVIDER

def body(length):
    return f"sky130_fd_pr__res_xhigh_po w={WIDTH:g} l={length:.4f}"


def in_place(top, bottom, name):
    """Tap ratio and Thevenin resistance of the two bodies, open and loaded as in the divider runs."""
    deck = (f"Vsupply vdd 0 {TARGET}\nXRtop vdd open 0 {top}\nXRbottom open 0 0 {bottom}\n"
            f"XRtop2 vdd loaded 0 {top}\nXRbottom2 loaded 0 0 {bottom}\nRload loaded 0 {LOAD:g}\n"
            f".control\nset num_threads=1\nop\nwrite {name}.raw\n.endc\n")
    raw = checked(read(run_deck(name, deck)), TARGET, name)
    ratio = value(raw, "v(open)") / TARGET
    return ratio, LOAD * (ratio / (value(raw, "v(loaded)") / TARGET) - 1)


def stand_in(ratio, rth, values):
    """Top and bottom bodies with the divider's tap ratio and Thevenin resistance, and their resistance in place.

    A straight line through two lengths gives the first cut, and the measured pair corrects
    it, because the substrate term of the body's model moves the top resistor by about 0.1%."""
    first, second = (values[key(body(length))] for length in CALIBRATION)
    slope = (second - first) / (CALIBRATION[1] - CALIBRATION[0])
    targets = (rth / ratio, rth / (1 - ratio))
    lengths = [CALIBRATION[0] + (target - first) / slope for target in targets]
    for attempt in range(3):
        top, bottom = body(lengths[0]), body(lengths[1])
        measured_ratio, measured_rth = in_place(top, bottom, f"stand_in_{attempt}")
        actual = (measured_rth / measured_ratio, measured_rth / (1 - measured_ratio))
        if abs(measured_ratio - ratio) < 2e-5 and abs(measured_rth / rth - 1) < 2e-3:
            print(f"# stand-in divider: top {top}, bottom {bottom}, k {measured_ratio:.5f}, "
                  f"Rth {measured_rth / 1e3:.2f} kohm")
            return top, bottom, dict(zip((key(top), key(bottom)), actual))
        lengths = [length + (target - resistance) / slope
                   for length, target, resistance in zip(lengths, targets, actual)]
    fail(f"the stand-in divider reads k {measured_ratio:.5f} and Rth {measured_rth / 1e3:.2f} kohm "
         f"against {ratio:.5f} and {rth / 1e3:.2f} kohm")


# BIAS POINT

def operating_point(netlist, front_end, vdd, name, gain=False):
    """Operating point of the front end and, with gain, the gain from VDD to the first stage at 1 Hz."""
    control = f"op\nwrite {name}.raw\n" + (f"ac lin 1 1 1\nwrite {name}_gain.raw {OUTPUT}\n" if gain else "")
    deck = f"Vsupply vdd 0 DC {vdd:.7f} AC 1\n{front_end}.control\nset num_threads=1\n{control}.endc\n"
    raw = checked(read(with_netlist(netlist, name, deck)), vdd, name)
    if value(raw, "v(biasok)") < vdd / 2:
        fail(f"the bias cell is off at VDD = {vdd:.6f} V in {name}")
    return raw, (complex(read(FOLDER / f"{name}_gain.raw")[OUTPUT][0]) if gain else None)


def bias_point(netlist, front_end, ratio):
    """VDD of a released operating point just above the falling trip.

    The comparator's output feedback makes the DC solution three-valued within a few
    millivolts of the trip, and an operating point from scratch may land on any branch.
    Bisection finds where the operating points turn from BELOW high to BELOW released, and
    the point used is the first one above it, in MARGIN steps, that is released with a
    positive gain from VDD to the first stage, so it lies on the stable branch that a
    falling ramp follows into the trip."""
    def released(vdd, step):
        raw, _ = operating_point(netlist, front_end, vdd, f"bias_{step:02d}")
        return value(raw, "v(below)") < vdd / 2

    low, high = BALANCE / ratio - BRACKET, BALANCE / ratio + BRACKET
    if released(low, 0) or not released(high, 1):
        fail(f"BELOW does not switch between {low:.4f} and {high:.4f} V")
    step = 2
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if released(middle, step):
            high = middle
        else:
            low = middle
        step += 1

    for attempt in range(1, ATTEMPTS + 1):
        vdd = high + attempt * MARGIN
        raw, gain = operating_point(netlist, front_end, vdd, f"candidate_{attempt:02d}", gain=True)
        if value(raw, "v(below)") < vdd / 2 and gain.real > 0:
            print(f"# BELOW switches at {high:.5f} V; operating point at {vdd:.5f} V with {OUTPUT} at "
                  f"{value(raw, OUTPUT):.4f} V, BELOW at {value(raw, 'v(below)'):.4f} V, gain {gain.real:.3f}")
            return vdd
    fail(f"no released operating point with a positive gain within {ATTEMPTS * MARGIN * 1e3:g} mV above {high:.5f} V")


if __name__ == "__main__":
    netlist_text = open(os.environ["SIGNOFF_NETLIST"]).read()

    # RESISTOR AND SWITCH CHECKS
    values = resistances(geometries(netlist_text) | {key(SEGMENT)} | {key(body(length)) for length in CALIBRATION})
    bare_ratio, companion_ratio = resistor_check(values)
    print(f"# lone stage segment: noise density {bare_ratio:.3f} of sqrt(4kTR) bare, "
          f"{companion_ratio:.3f} with its companion")
    if abs(companion_ratio - 1) > 0.1:
        fail(f"a segment with its companion reads {companion_ratio:.3f} of sqrt(4kTR), not 1 within 10%")
    negative, points = switch_check()
    print(f"# lone fully-on nfet_g5v0d10v5 switch: {negative} of {points} noise points negative")

    # STAND-IN DIVIDER AT CODE 0
    header = os.environ.get("SIGNOFF_HEADER")
    centre = next(row for row in divider(TEMP, header) if row["code"] == 0)
    ratio = float(np.interp(TARGET, centre["vdd"], centre["ratio"]))
    top, bottom, in_circuit = stand_in(ratio, centre["rth"], values)
    values.update(in_circuit)
    netlist = FOLDER / "noisy_cells.spice"
    netlist.write_text(companions(netlist_text, values))
    front_end = companions(FRONT_END.format(top=top, bottom=bottom), values)

    # BIAS POINT
    vdd = bias_point(netlist, front_end, ratio)

    # RAMP DELAY
    # The comparator decides on the mean of its input over about one ramp delay, so the noise
    # bandwidth is 1/(2 delay). The delay is the model's, from 1 V/ms and 0.25 V/ms ramps.
    delay = comparator_and_stage(TEMP, header, centre)[2]["delay"]
    if not 0 < delay < 1e-3:
        fail(f"the ramp delay reads {delay:.3g} s")
    bandwidth = 1 / (2 * delay)

    # NOISE REFERRED TO VDD
    # The spectrum at the first stage is referred to VDD by the whole gain, through the divider
    # and the comparator's supply alike. Noise below LOW_FREQUENCY moves the trip as slowly as
    # drift does and is left out.
    deck = f"Vsupply vdd 0 DC {vdd:.7f} AC 1\n{front_end}" + noise_control(
        "trip", OUTPUT, "Vsupply", SWEEP, f"ac {SWEEP}\nwrite trip_gain.raw {OUTPUT} v(a) v(b)\n")
    frequency, output, referred = spectrum(with_netlist(netlist, "trip", deck), "trip")
    if "Using SPARSE" not in (FOLDER / "trip.log").read_text():
        fail("the noise run did not use the default sparse solver, and KLU breaks .noise")
    operating = checked(read(FOLDER / "trip_op.raw"), vdd, "trip")
    if value(operating, "v(below)") > vdd / 2:
        fail("BELOW is not released in the noise run's operating point")
    gains = read(FOLDER / "trip_gain.raw")
    if not np.allclose(np.real(gains["frequency"]), frequency):
        fail("the gain and noise runs have different frequencies")
    gain = complex(np.interp(LOW_FREQUENCY, frequency, gains[OUTPUT]))
    if gain.real <= 0:
        fail(f"the gain from VDD to the first stage is {gain:.3g} in the noise run")
    stage_gain = abs(complex(np.interp(LOW_FREQUENCY, frequency, gains["v(a)"] - gains["v(b)"])))

    trip_rms = np.sqrt(integral(frequency, referred, LOW_FREQUENCY, bandwidth))
    with_slow_noise = np.sqrt(integral(frequency, referred, frequency[0], bandwidth))
    own = integral(frequency, output / referred, frequency[0], frequency[-1]) / abs(gain) ** 2
    own_rms = np.sqrt(integral(frequency, output, LOW_FREQUENCY, frequency[-1])) / abs(gain)
    print(f"# estimate from .noise at VDD = {vdd:.5f} V: {trip_rms * 1e3:.3f} mV rms referred to VDD from "
          f"{LOW_FREQUENCY:g} Hz to {bandwidth / 1e3:.1f} kHz, {trip_rms * stage_gain * 1e6:.1f} uV rms at the "
          f"comparator input ({stage_gain * 1e3:.2f} mV of A - B per volt); the first stage's own noise "
          f"bandwidth there is {own / 1e3:.1f} kHz")
    report(trip_rms_mv=trip_rms * 1e3, trip_rms_from_0p1hz_mv=with_slow_noise * 1e3,
           input_rms_uv=trip_rms * stage_gain * 1e6,
           density_10khz_uv=np.sqrt(np.interp(1e4, frequency, referred)) * 1e6,
           ramp_delay_us=delay * 1e6, bandwidth_khz=bandwidth / 1e3, own_bandwidth_khz=own / 1e3,
           trip_rms_own_bandwidth_mv=own_rms * 1e3, bias_vdd=vdd,
           xhigh_po_ratio=bare_ratio, companion_ratio=companion_ratio, switch_negative_points=negative)
