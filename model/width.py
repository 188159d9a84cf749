"""Width of one pulse from the node's charge, the bit currents and the fixed delays.

    width(code, trim) = C_node (V_start - V_th) / I(code, trim) + t_d(slope) - t_set

The current moves a little with the node level, so the ramp takes the
integral of C_node dV / I(V) from V_th to V_start in place of the quotient.
"""

import numpy as np
from scipy import integrate, interpolate


def code_current(code, bit_currents):
    """Node current against level for a code, the sum of its bits' currents."""
    levels = None
    total = None
    for bit, (bit_levels, currents) in bit_currents.items():
        if not (code >> bit) & 1:
            continue
        if levels is None:
            levels, total = bit_levels, np.array(currents, dtype=float)
        else:
            total = total + np.interp(levels, bit_levels, currents)
    if levels is None:
        raise ValueError(f"code {code} selects no bit with a current")
    return levels, total


def ramp_time(capacitance, v_start, v_th, levels, currents):
    if not v_start > v_th:
        raise ValueError(f"ramp from {v_start} V does not reach {v_th} V")
    if v_th < levels[0] or v_start > levels[-1]:
        raise ValueError("the current is not known over the whole ramp")
    inverse = interpolate.interp1d(levels, 1.0 / np.asarray(currents), kind="linear")
    seconds_per_coulomb, _ = integrate.quad(inverse, v_th, v_start, limit=200)
    return capacitance * seconds_per_coulomb


def fit_reciprocal(xs, ys, scale, name, quantity):
    """Least squares of y = a + b scale / x over distinct positive x, giving a and b."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.size < 2 or xs.size != ys.size:
        raise ValueError(f"the {name} fit needs two or more {quantity}s, each with its delay")
    if np.any(xs <= 0) or np.unique(xs).size < 2:
        raise ValueError(f"the {name} fit needs distinct positive {quantity}s")
    design = np.column_stack([np.ones_like(xs), scale / xs])
    (offset, gain), *_ = np.linalg.lstsq(design, ys, rcond=None)
    return offset, gain


def fit_delay(slopes, delays):
    """Least squares of t_d = fixed + overdrive / slope, slopes in V/s."""
    return fit_reciprocal(slopes, delays, 1.0, "delay", "slope")


def node_timing(current, upper_level, v_th, v_supply, t_set_edge, t_upper, t_cross, t_rise,
               t_fall):
    """Node capacitance, comparator delay and set path from one bench pulse.

    The ramp's chord from the upper level down to V_th gives C_node. Carried
    back to the supply it gives an apparent start, which lags the steering by
    the charge that the set edge kicks onto the node, over the current.
    """
    if not t_cross > t_upper:
        raise ValueError("the node crossed V_th before the upper level")
    capacitance = current * (t_cross - t_upper) / (upper_level - v_th)
    t_start = t_upper - capacitance * (v_supply - upper_level) / current
    return {
        "current": current,
        "capacitance": capacitance,
        "slope": current / capacitance,
        "comparator_delay": t_fall - t_cross,
        "rise_delay": t_rise - t_set_edge,
        "start_delay": t_start - t_set_edge,
        "width": t_fall - t_rise,
    }


def fit_start(currents, capacitance, start_delays):
    """Least squares of start_delay = t_steer + C_node kick / I: the steering delay and the kick in V."""
    return fit_reciprocal(currents, start_delays, capacitance, "start", "current")


def width(capacitance, v_start, v_th, levels, currents, delay_fit, set_offset):
    ramp = ramp_time(capacitance, v_start, v_th, levels, currents)
    slope = np.interp(v_th, levels, currents) / capacitance
    fixed, overdrive = delay_fit
    return ramp + fixed + overdrive / slope - set_offset


def error_pct(model_width, transistor_width):
    if not transistor_width > 0 or not model_width > 0:
        raise ValueError("widths must be positive")
    return abs(model_width / transistor_width - 1) * 100


def worst_error(model_width, transistor_widths):
    """Worst error of the model against several transistor pulses, and which pulse it was."""
    if not transistor_widths:
        raise ValueError("no transistor width to compare")
    errors = [error_pct(model_width, each) for each in transistor_widths]
    index = int(np.argmax(errors))
    return errors[index], index


def worst_ratio_error(bit_currents_at_level):
    """Worst of |I_k / (2^k I_0) - 1| in percent over bits 1 up, and its bit."""
    if 0 not in bit_currents_at_level or len(bit_currents_at_level) < 2:
        raise ValueError("bit 0 and one more bit are needed")
    unit = bit_currents_at_level[0]
    errors = {bit: abs(current / (2 ** bit * unit) - 1) * 100
              for bit, current in bit_currents_at_level.items() if bit > 0}
    bit = max(errors, key=errors.get)
    return errors[bit], bit


def trim_bits(trims):
    return np.array([[(trim >> bit) & 1 for bit in range(6)] for trim in trims], dtype=float)


def fit_trim(trims, currents):
    """Least squares of I(trim) = (n_0 + sum n_k b_k) / (1 - sum d_k b_k) over the trim bits b_k.

    The trim legs sit in both terms of the bias ratio, so each bit has its own
    weight above and below the line. The fit is linear once multiplied out.
    """
    trims = list(trims)
    currents = np.asarray(currents, dtype=float)
    if len(trims) != currents.size or len(set(trims)) < 13:
        raise ValueError("the trim fit needs 13 or more distinct trims, each with its current")
    if np.any(currents <= 0) or not np.all(np.isfinite(currents)):
        raise ValueError("the trim fit needs positive currents")
    bits = trim_bits(trims)
    design = np.column_stack([np.ones(len(trims)), bits, currents[:, None] * bits])
    coefficients, *_ = np.linalg.lstsq(design, currents, rcond=None)
    return coefficients


def trim_current(coefficients, trims):
    bits = trim_bits(trims)
    return (coefficients[0] + bits @ coefficients[1:7]) / (1 - bits @ coefficients[7:13])
