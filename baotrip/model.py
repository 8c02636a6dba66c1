import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23   # J/K
CHARGE = 1.602176634e-19   # C
KELVIN = 273.15
AREA_RATIO = 8             # Q8 against Q1
SLOPE = 1e3                # V/s, falling ramp of the threshold rows
DESIGN_TRIP = {0: 2.70, 1: 4.30}   # V, falling trip by SEL5, the first guess of the trip


class ModelError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def delta_vbe_ideal(temp):
    return thermal_voltage(temp) * math.log(AREA_RATIO)


# PARAMETER TABLES

STAGE_KEYS = ("temp", "vbe", "delta_vbe", "current", "r1", "r2")
COMPARATOR_KEYS = ("temp", "offset")
RAMP_KEYS = ("temp", "delay", "ratio")
DIVIDER_KEYS = ("temp", "code", "mode", "rth", "vdd", "ratio")


def _rows(parameters, table, keys):
    rows = parameters.get(table)
    if not isinstance(rows, list) or not rows:
        raise ModelError(f"the parameters have no {table} table")
    for row in rows:
        if not isinstance(row, dict):
            raise ModelError(f"a row of the {table} table is not a table")
        for key in keys:
            if key not in row:
                raise ModelError(f"a row of the {table} table has no {key}")
            try:
                values = np.atleast_1d(np.asarray(row[key], dtype=float))
            except (TypeError, ValueError):
                raise ModelError(f"{key} in the {table} table is not a number") from None
            if not np.all(np.isfinite(values)):
                raise ModelError(f"{key} in the {table} table is not a finite number")
    return rows


def _sel5(row, table):
    """SEL5 of a row; a row without it belongs to the 2.70 V threshold, as in older tables."""
    sel5 = row.get("sel5", 0)
    if isinstance(sel5, bool) or sel5 not in DESIGN_TRIP:
        raise ModelError(f"sel5 in the {table} table is neither 0 nor 1")
    return int(sel5)


def _by_sel5(parameters, table, keys):
    grouped = {}
    for row in _rows(parameters, table, keys):
        grouped.setdefault(_sel5(row, table), []).append(row)
    return grouped


def _over_temp(rows, key, temp):
    """One parameter at temp, linear between the simulated temperatures."""
    temps = np.array([row["temp"] for row in rows], dtype=float)
    values = np.array([row[key] for row in rows], dtype=float)
    order = np.argsort(temps)
    temps, values = temps[order], values[order]
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise ModelError(f"{temp} C lies outside the simulated {temps[0]:g} to {temps[-1]:g} C")
    return float(np.interp(temp, temps, values))


class Model:
    """Falling trip of the detector from the parameters of its blocks.

        VDD_trip = (V_BE + K * dV_BE + V_os + V_ramp) / k(code, mode, SEL5, VDD_trip)
        K = (R1 + 2 Rth(code, mode, SEL5)) / R2

    Every front-end term is kept apart by SEL5 as well, since the comparator's offset and
    ramp delay move with the supply it decides at.
    """

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ModelError("the parameters are not a table")
        self.corner = parameters.get("corner", "")
        self.front_end = {"stage": _by_sel5(parameters, "stage", STAGE_KEYS),
                          "comparator": _by_sel5(parameters, "comparator", COMPARATOR_KEYS),
                          "ramp": _by_sel5(parameters, "ramp", RAMP_KEYS)}
        self.divider = {}
        for row in _rows(parameters, "divider", DIVIDER_KEYS):
            vdd = np.asarray(row["vdd"], dtype=float)
            ratio = np.asarray(row["ratio"], dtype=float)
            if vdd.ndim != 1 or vdd.shape != ratio.shape or len(vdd) < 2 or np.any(np.diff(vdd) <= 0):
                raise ModelError("a divider row needs rising vdd and ratio vectors of one length")
            if not np.all((ratio > 0) & (ratio < 1)):
                raise ModelError("a divider ratio lies outside 0 to 1")
            key = (int(row["code"]), int(row["mode"]), _sel5(row, "divider"))
            self.divider.setdefault(key, []).append(
                {"temp": float(row["temp"]), "rth": float(row["rth"]), "vdd": vdd, "ratio": ratio})

    # DIVIDER

    def _divider_rows(self, code, mode, sel5):
        try:
            return self.divider[(code, mode, sel5)]
        except KeyError:
            raise ModelError(f"no divider parameters for code {code}, mode {mode}, SEL5 {sel5}") from None

    def rth(self, temp, code, mode=0, sel5=0):
        return _over_temp(self._divider_rows(code, mode, sel5), "rth", temp)

    def ratio(self, temp, code, mode, vdd, sel5=0):
        """Open-circuit tap ratio k; the switches' resistance makes it move with VDD."""
        rows = sorted(self._divider_rows(code, mode, sel5), key=lambda row: row["temp"])
        at_vdd = []
        for row in rows:
            if not row["vdd"][0] <= vdd <= row["vdd"][-1]:
                raise ModelError(f"VDD {vdd:.4g} V lies outside the divider sweep")
            at_vdd.append({"temp": row["temp"], "ratio": float(np.interp(vdd, row["vdd"], row["ratio"]))})
        return _over_temp(at_vdd, "ratio", temp)

    def _front_end(self, table, key, temp, sel5):
        """One stage or comparator parameter at temp, from the runs at SEL5's threshold."""
        try:
            rows = self.front_end[table][sel5]
        except KeyError:
            raise ModelError(f"no {table} parameters for SEL5 {sel5}") from None
        return _over_temp(rows, key, temp)

    # STAGE

    def delta_vbe(self, temp, sel5=0):
        return self._front_end("stage", "delta_vbe", temp, sel5)

    def vbe(self, temp, sel5=0):
        return self._front_end("stage", "vbe", temp, sel5)

    def gain(self, temp, rth, sel5=0):
        r1 = self._front_end("stage", "r1", temp, sel5)
        r2 = self._front_end("stage", "r2", temp, sel5)
        return (r1 + 2 * rth) / r2

    def balance(self, temp, code, mode=0, sel5=0):
        """Open-circuit tap voltage at which both branches carry dV_BE / R2."""
        gain = self.gain(temp, self.rth(temp, code, mode, sel5), sel5)
        return self.vbe(temp, sel5) + gain * self.delta_vbe(temp, sel5)

    # COMPARATOR

    def offset(self, temp, sel5=0):
        """Comparator offset referred to the open-circuit tap."""
        return self._front_end("comparator", "offset", temp, sel5)

    def ramp(self, temp, ratio, sel5=0):
        """Tap voltage lost while the comparator decides on the falling ramp.

        The delay goes as one over the square root of the input slope, which is ratio * SLOPE."""
        delay = self._front_end("ramp", "delay", temp, sel5)
        simulated = self._front_end("ramp", "ratio", temp, sel5)
        return -ratio * SLOPE * delay * math.sqrt(simulated / ratio)

    # TRIP

    def trip(self, temp, code, mode=0, sel5=0, iterations=20):
        if sel5 not in DESIGN_TRIP:
            raise ModelError(f"SEL5 is {sel5}, neither 0 nor 1")
        tap = self.balance(temp, code, mode, sel5) + self.offset(temp, sel5)
        vdd = DESIGN_TRIP[sel5]
        for _ in range(iterations):
            ratio = self.ratio(temp, code, mode, vdd, sel5)
            new = (tap + self.ramp(temp, ratio, sel5)) / ratio
            if abs(new - vdd) < 1e-7:
                return new
            vdd = new
        raise ModelError(f"the trip at {temp} C, code {code}, SEL5 {sel5} did not settle")

    def terms(self, temp, code, mode=0, sel5=0):
        """Every term of the trip equation, in volts at the tap except the trip."""
        vdd = self.trip(temp, code, mode, sel5)
        ratio = self.ratio(temp, code, mode, vdd, sel5)
        rth = self.rth(temp, code, mode, sel5)
        return {"vbe": self.vbe(temp, sel5), "gain": self.gain(temp, rth, sel5),
                "delta_vbe": self.delta_vbe(temp, sel5), "offset": self.offset(temp, sel5),
                "ramp": self.ramp(temp, ratio, sel5), "ratio": ratio, "rth": rth, "trip": vdd}


class Timer:
    """Power-on delay from block runs of the timer.

        t_POD = M * R_T * C_T + t_cmp
        M = I_R / I_C,   I_R = V_R / R_T,   I_C = C_T * dV_C/dt
    """

    KEYS = ("r_threshold", "c_timing", "v_threshold", "slope", "comparator_delay")

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ModelError("the timer parameters are not a table")
        values = {}
        for key in self.KEYS:
            if key not in parameters:
                raise ModelError(f"the timer parameters have no {key}")
            try:
                values[key] = float(parameters[key])
            except (TypeError, ValueError):
                raise ModelError(f"the timer's {key} is not a number") from None
            if not math.isfinite(values[key]):
                raise ModelError(f"the timer's {key} is not a finite number")
            if key != "comparator_delay" and values[key] <= 0:
                raise ModelError(f"the timer's {key} is not positive")
        self.r_threshold = values["r_threshold"]           # R_T, ohm
        self.c_timing = values["c_timing"]                 # C_T, F
        self.v_threshold = values["v_threshold"]           # V_R, V
        self.slope = values["slope"]                       # dV_C/dt, V/s
        self.comparator_delay = values["comparator_delay"]  # t_cmp, s

    @property
    def i_threshold(self):
        return self.v_threshold / self.r_threshold

    @property
    def i_charge(self):
        return self.c_timing * self.slope

    @property
    def ratio(self):
        return self.i_threshold / self.i_charge

    def delay(self):
        return self.ratio * self.r_threshold * self.c_timing + self.comparator_delay


def load(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from None
    return Model(parameters)
