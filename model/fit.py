import math

import numpy as np


class FitError(Exception):
    """Block data from which a model parameter cannot be fitted."""


def _checked(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("sweep and response differ in length")
    if len(x) < least:
        raise FitError(f"{len(x)} points, {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the data hold a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise FitError("the sweep does not rise monotonically")
    return x, y


def _grid(*columns):
    columns = [np.asarray(column, dtype=float) for column in columns]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1:
        raise FitError("the grid's columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise FitError("the grid holds a value that is not a number")
    return columns


def polynomial(x, y, powers):
    """Least-squares coefficients of y over the listed powers of x, as a dict by power."""
    x = np.asarray(x, dtype=float)
    scale = np.max(np.abs(x))
    if not scale > 0:
        raise FitError("the sweep has no extent")
    basis = np.column_stack([(x / scale) ** power for power in powers])
    coefficients = np.linalg.lstsq(basis, np.asarray(y, dtype=float), rcond=None)[0]
    return {power: value / scale ** power for power, value in zip(powers, coefficients)}


def _powers(highest, held, terms, fixed=()):
    """Powers 0 to highest less the fixed ones and those of the held terms (terms maps a name to its power)."""
    left_out = set(fixed) | {terms[name] for name in held if name in terms}
    return [power for power in range(highest + 1) if power not in left_out]


def zero_crossing(x, y):
    x, y = _checked(x, y, 2)
    sign = np.sign(y)
    crossings = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(crossings) == 0:
        raise FitError("the response never crosses zero")
    if len(crossings) > 1 and not np.all(np.diff(crossings) == 1):
        raise FitError("the response crosses zero more than once")
    k = crossings[0]
    if y[k] == y[k + 1]:
        return x[k]
    return x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def transconductance(v_id, i_od, v_fit, held=()):
    """gm_eff, its cubic term k3 (i = gm (v + k3 v^3) about the offset) and the input offset.
    A term named in held is left out of the fit and returned as zero, as are those of the functions below."""
    v_id, i_od = _checked(v_id, i_od, 7)
    v_zero = zero_crossing(v_id, i_od)
    inside = np.abs(v_id - v_zero) <= v_fit * (1 + 1e-9)
    if np.count_nonzero(inside) < 7:
        raise FitError(f"fewer than 7 points within {v_fit:g} V of the offset")
    terms = polynomial(v_id[inside] - v_zero, i_od[inside], _powers(3, held, {"k3": 3}))
    linear = terms[1]
    if not linear > 0:
        raise FitError(f"the transconductance {linear:g} S is not positive")
    return {"gm_eff": linear, "k3": terms.get(3, 0.0) / linear, "vos": -v_zero}


def output_conductance(v_od, i_od, held=()):
    """r_out and the cubic and fifth-order terms of the output conductance, from i_od = -(v + k3 v^3 + k5 v^5) / r_out."""
    v_od, i_od = _checked(v_od, i_od, 7)
    terms = polynomial(v_od, i_od, _powers(5, held, {"k3_out": 3, "k5_out": 5}))
    linear = terms[1]
    if not linear < 0:
        raise FitError(f"the output conductance {-linear:g} S is not positive")
    return {"r_out": -1 / linear, "k3_out": terms.get(3, 0.0) / linear, "k5_out": terms.get(5, 0.0) / linear}


def output_swing(v_id, v_od, i_od, v_zero, v_fit, r_out, held=()):
    """k4_od of gm_eff (1 - k4_od v_od^4) and k_in of the output conductance (1 - k_in v_id^2) / r_out, from a grid
    of i_od over the input and output voltages.

    Every output level is fitted about the offset found at zero output (v_zero). A level's own zero crossing
    moves with the current through r_out, and the cubic would tilt the slope read there."""
    v_id, v_od, i_od = _grid(v_id, v_od, i_od)

    # SLOPE AT EACH OUTPUT LEVEL
    levels = np.unique(np.round(v_od, 9))
    if len(levels) < 5:
        raise FitError(f"{len(levels)} output levels in the grid, 5 needed")
    slopes = []
    curvatures = []
    for level in levels:
        row = np.abs(v_od - level) < 5e-10
        x, y = _checked(v_id[row] - v_zero, i_od[row], 7)
        inside = np.abs(x) <= v_fit * (1 + 1e-9)
        if np.count_nonzero(inside) < 7:
            raise FitError(f"fewer than 7 points within {v_fit:g} V of the offset at {level:g} V out")
        cubic, square, linear, constant = np.polyfit(x[inside], y[inside], 3)
        slopes.append(linear)
        curvatures.append(square)

    # GM_EFF AGAINST THE OUTPUT SWING
    # The odd terms take up any asymmetry of the grid. The model has no square term, because it moved the THD
    # agreement by less than 0.5 dB at every corner once the fourth-order term was fitted alone.
    terms = polynomial(levels, slopes, _powers(4, held, {"k4_od": 4}, fixed=(2,)))
    centre = terms[0]
    if not centre > 0:
        raise FitError(f"the transconductance {centre:g} S at zero output is not positive")

    # OUTPUT CONDUCTANCE AGAINST THE INPUT
    # The input's square term grows with the output level as the output conductance falls with the input.
    # Here the even terms take up the input's own square term.
    even, cross, level_zero = np.polyfit(levels, curvatures, 2)
    k_in = 0.0 if "k_in" in held else cross * r_out
    return {"k4_od": -terms.get(4, 0.0) / centre, "k_in": k_in}


# OUTPUT COMMON MODE
def common_mode(v_od, v_cm, held=()):
    """cm_offset and k4_cm of v_cm = cm_offset - k4_cm v_od^4, the output common mode less vcm with the CMFB free."""
    v_od, v_cm = _checked(v_od, v_cm, 7)
    if not (v_od.min() < 0 < v_od.max()):
        raise FitError("the output sweep does not cross zero")

    # The odd terms take up any asymmetry, and the square term is left out, as in output_swing.
    terms = polynomial(v_od, v_cm, _powers(4, held, {"k4_cm": 4}, fixed=(2,)))
    return {"cm_offset": terms[0], "k4_cm": -terms.get(4, 0.0)}


def _against_level(x, level, response):
    """Slope of response against x at zero level, and its relative change per volt of level."""
    x, level, response = _grid(x, level, response)

    # Levels are told apart to 1 uV, because the hold's resistor moves each by nanovolts.
    steps = np.round(level, 6)
    levels = np.unique(steps)
    if len(levels) < 3 or not (levels[0] < 0 < levels[-1]):
        raise FitError(f"{len(levels)} common-mode levels in the grid, 3 about zero needed")
    slopes = []
    for value in levels:
        row = steps == value
        sweep, current = _checked(x[row], response[row], 3)
        slopes.append(np.polyfit(sweep, current, 1)[0])
    square, linear, centre = np.polyfit(levels, slopes, 2)
    return centre, linear / centre


def transconductance_against_common_mode(v_id, v_cm, i_od, held=()):
    """k_gm_cm of gm_eff (1 + k_gm_cm v_cm), from input sweeps at several output common-mode levels."""
    slope, relative = _against_level(v_id, v_cm, i_od)
    if not slope > 0:
        raise FitError(f"the transconductance {slope:g} S at vcm is not positive")
    return {"k_gm_cm": 0.0 if "k_gm_cm" in held else relative}


# AC READINGS
def _nearest(freq, admittance, at):
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(freq) == 0 or len(freq) != len(admittance):
        raise FitError("no admittance data")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise FitError("the admittance data hold a value that is not a number")
    k = int(np.argmin(np.abs(np.log(freq / at))))
    if abs(math.log(freq[k] / at)) > math.log(1.5):
        raise FitError(f"no frequency near {at:g} Hz")
    return freq[k], admittance[k]


def capacitance(freq, admittance, at):
    """Capacitance from the imaginary part of an admittance at the listed frequency nearest to 'at'."""
    f, y = _nearest(freq, admittance, at)
    return y.imag / (2 * math.pi * f)


def conductance(freq, admittance, at):
    """Real part of an admittance at the listed frequency nearest to 'at'."""
    return _nearest(freq, admittance, at)[1].real


def single_pole(freq, response, low, high):
    """Pole frequency of a one-pole fit to the phase of a response between low and high."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 2:
        raise FitError(f"fewer than 2 points from {low:g} Hz to {high:g} Hz")
    # The phase is taken against the sign of the lowest-frequency value, which is real at DC.
    if response[0].real == 0:
        raise FitError("the response has no sign at the lowest frequency")
    lag = -np.angle(response[band] * np.sign(response[0].real))
    if np.any(lag <= 0) or np.any(lag >= math.pi / 2):
        raise FitError("the phase lag leaves 0 to 90 degrees in the band")

    # Least squares of tan(lag) = f / f_p through the origin
    slope = np.sum(freq[band] * np.tan(lag)) / np.sum(freq[band] ** 2)
    return 1 / slope


def ppf_ratio(gm_cross, gm_diode):
    if not gm_diode > 0:
        raise FitError(f"the diode transconductance {gm_diode:g} S is not positive")
    return gm_cross / gm_diode


def thd_error(thd_model, thd_transistors):
    return abs(thd_model - thd_transistors)
