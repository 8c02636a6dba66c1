import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23   # J/K
CHARGE = 1.602176634e-19   # C
KELVIN = 273.15
AREA_RATIO = 8             # Q8 against Q1
SLOPE = 1e3                # V/s, falling ramp of the threshold rows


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

        VDD_trip = (V_BE + K * dV_BE + V_os + V_ramp) / k(code, mode, VDD_trip)
        K = (R1 + 2 Rth) / R2
    """

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ModelError("the parameters are not a table")
        self.corner = parameters.get("corner", "")
        self.stage = _rows(parameters, "stage", STAGE_KEYS)
        self.comparator = _rows(parameters, "comparator", COMPARATOR_KEYS)
        self.ramp_rows = _rows(parameters, "ramp", RAMP_KEYS)
        self.divider = {}
        for row in _rows(parameters, "divider", DIVIDER_KEYS):
            vdd = np.asarray(row["vdd"], dtype=float)
            ratio = np.asarray(row["ratio"], dtype=float)
            if vdd.ndim != 1 or vdd.shape != ratio.shape or len(vdd) < 2 or np.any(np.diff(vdd) <= 0):
                raise ModelError("a divider row needs rising vdd and ratio vectors of one length")
            if not np.all((ratio > 0) & (ratio < 1)):
                raise ModelError("a divider ratio lies outside 0 to 1")
            self.divider.setdefault((int(row["code"]), int(row["mode"])), []).append(
                {"temp": float(row["temp"]), "rth": float(row["rth"]), "vdd": vdd, "ratio": ratio})

    # DIVIDER

    def _divider_rows(self, code, mode):
        try:
            return self.divider[(code, mode)]
        except KeyError:
            raise ModelError(f"no divider parameters for code {code}, mode {mode}") from None

    def rth(self, temp, code, mode=0):
        return _over_temp(self._divider_rows(code, mode), "rth", temp)

    def ratio(self, temp, code, mode, vdd):
        """Open-circuit tap ratio k; the switches' resistance makes it move with VDD."""
        rows = sorted(self._divider_rows(code, mode), key=lambda row: row["temp"])
        at_vdd = []
        for row in rows:
            if not row["vdd"][0] <= vdd <= row["vdd"][-1]:
                raise ModelError(f"VDD {vdd:.4g} V lies outside the divider sweep")
            at_vdd.append({"temp": row["temp"], "ratio": float(np.interp(vdd, row["vdd"], row["ratio"]))})
        return _over_temp(at_vdd, "ratio", temp)

    # STAGE

    def delta_vbe(self, temp):
        return _over_temp(self.stage, "delta_vbe", temp)

    def vbe(self, temp):
        return _over_temp(self.stage, "vbe", temp)

    def gain(self, temp, rth):
        r1 = _over_temp(self.stage, "r1", temp)
        r2 = _over_temp(self.stage, "r2", temp)
        return (r1 + 2 * rth) / r2

    def balance(self, temp, code, mode=0):
        """Open-circuit tap voltage at which both branches carry dV_BE / R2."""
        return self.vbe(temp) + self.gain(temp, self.rth(temp, code, mode)) * self.delta_vbe(temp)

    # COMPARATOR

    def offset(self, temp):
        """Comparator offset referred to the open-circuit tap."""
        return _over_temp(self.comparator, "offset", temp)

    def ramp(self, temp, ratio):
        """Tap voltage lost while the comparator decides on the falling ramp.

        The delay goes as one over the square root of the input slope, which is ratio * SLOPE."""
        delay = _over_temp(self.ramp_rows, "delay", temp)
        simulated = _over_temp(self.ramp_rows, "ratio", temp)
        return -ratio * SLOPE * delay * math.sqrt(simulated / ratio)

    # TRIP

    def trip(self, temp, code, mode=0, iterations=20):
        tap = self.balance(temp, code, mode) + self.offset(temp)
        vdd = 2.7
        for _ in range(iterations):
            ratio = self.ratio(temp, code, mode, vdd)
            new = (tap + self.ramp(temp, ratio)) / ratio
            if abs(new - vdd) < 1e-7:
                return new
            vdd = new
        raise ModelError(f"the trip at {temp} C, code {code} did not settle")

    def terms(self, temp, code, mode=0):
        """Every term of the trip equation, in volts at the tap except the trip."""
        vdd = self.trip(temp, code, mode)
        ratio = self.ratio(temp, code, mode, vdd)
        rth = self.rth(temp, code, mode)
        return {"vbe": self.vbe(temp), "gain": self.gain(temp, rth), "delta_vbe": self.delta_vbe(temp),
                "offset": self.offset(temp), "ramp": self.ramp(temp, ratio), "ratio": ratio,
                "rth": rth, "trip": vdd}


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
