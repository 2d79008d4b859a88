# Fits of the model parameters to block runs

import math

import numpy as np

from model.params import ModelError

FOLLOWER_CENTER = 2.5


def read_table(path, columns):
    """Rows of a whitespace table written by ngspice's wrdata, as a float array."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the table ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ModelError(f"{path}: expected {columns} columns and several rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: holds a value that is not finite")
    return data


def follower(v_pixel, v_column, low, high):
    """Cubic of the column level against (pixel node - 2.5 V) over low..high of the pixel node."""
    v_pixel = np.asarray(v_pixel, dtype=float)
    v_column = np.asarray(v_column, dtype=float)
    keep = (v_pixel >= low) & (v_pixel <= high)
    if np.count_nonzero(keep) < 8:
        raise ModelError(f"follower: {np.count_nonzero(keep)} points in {low:.3f}..{high:.3f} V, need 8")
    coefficients = np.polyfit(v_pixel[keep] - FOLLOWER_CENTER, v_column[keep], 3)
    return {"sf3": coefficients[0], "sf2": coefficients[1], "sf1": coefficients[2], "sf0": coefficients[3]}


def follower_level(values, v_pixel):
    x = np.asarray(v_pixel, dtype=float) - FOLLOWER_CENTER
    return values["sf0"] + values["sf1"] * x + values["sf2"] * x**2 + values["sf3"] * x**3


def discharge(time, v_pixel, current, release, v_dark, settle=20e-9):
    """Reset drop and cubic of the pixel node against the charge collected since the reset opened.

    The node of a lit pixel starts below the dark reset level v_dark by the photocurrent's drop
    across the reset device. That drop is taken as a charge q0 already collected, so that
    v = v_dark + pd1 (q + q0) + pd2 (q + q0)^2 + pd3 (q + q0)^3, with q0 = r_reset I / -pd1 (pC).
    """
    time = np.asarray(time, dtype=float)
    v_pixel = np.asarray(v_pixel, dtype=float)
    if not current > 0:
        raise ModelError(f"discharge: photocurrent {current:g} A must be positive")
    keep = time >= release + settle
    if np.count_nonzero(keep) < 8:
        raise ModelError("discharge: too few points after the reset opens")
    charge = current * (time[keep] - release) * 1e12
    c3, c2, c1, c0 = np.polyfit(charge, v_pixel[keep], 3)
    start = c0 - v_dark
    if start > 0:
        raise ModelError(f"discharge: the lit node starts {start * 1e3:.2f} mV above the dark reset level")

    # Shift the cubic so that it passes through the dark reset level at q = -q0
    def coefficients(q0):
        a2 = c2 - 3 * c3 * q0
        a1 = c1 - 2 * a2 * q0 - 3 * c3 * q0**2
        return a1, a2, c3

    q0 = start / c1
    for _ in range(50):
        a1, a2, a3 = coefficients(q0)
        residual = a1 * q0 + a2 * q0**2 + a3 * q0**3 - start
        slope = a1 + 2 * a2 * q0 + 3 * a3 * q0**2
        q0 -= residual / slope
    a1, a2, a3 = coefficients(q0)
    if not (a1 < 0 and q0 >= 0):
        raise ModelError(f"discharge: no reset charge fits (q0 {q0:g} pC, slope {a1:g} V/pC)")
    return {"v_reset": float(v_dark), "r_reset": float(q0 * -a1 / current),
            "pd1": float(a1), "pd2": float(a2), "pd3": float(a3)}


def dark_drift(time, v_pixel, release, settle=200e-9):
    """Level at the release and slope (V/s) of a dark pixel node, by a line fit after the release."""
    time = np.asarray(time, dtype=float)
    keep = time >= release + settle
    if np.count_nonzero(keep) < 8:
        raise ModelError("dark drift: too few points after the reset opens")
    slope, intercept = np.polyfit(time[keep] - release, np.asarray(v_pixel, dtype=float)[keep], 1)
    if slope > 0:
        raise ModelError(f"dark drift: the dark node rises by {slope * 1e-3:.3g} mV/us")
    return float(intercept), float(slope)


def pixel_node(values, charge_pc):
    q = np.asarray(charge_pc, dtype=float)
    return values["v_reset"] + values["pd1"] * q + values["pd2"] * q**2 + values["pd3"] * q**3


def reset_charge(values, current):
    """Charge in pC that the reset device's drop stands for at a photocurrent."""
    return values["r_reset"] * current / -values["pd1"]


def column_lag(time, v_pixel, v_column, values, start, step=1e-9, longest=500e-9):
    """Delay of the column behind the follower of the pixel node that fits best, in s.

    While the pixel node falls as a ramp, a column that settles with one time constant follows it
    that time constant late, so the delay is taken as the column's time constant.
    """
    time = np.asarray(time, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 8:
        raise ModelError("column lag: too few points")
    best, best_error = None, math.inf
    for delay in np.arange(0.0, longest + step / 2, step):
        lagged = np.interp(time[keep] - delay, time, v_pixel)
        error = float(np.mean((np.asarray(v_column)[keep] - follower_level(values, lagged)) ** 2))
        if error < best_error:
            best, best_error = float(delay), error
    if best is None or best >= longest:
        raise ModelError(f"column lag: no delay up to {longest * 1e9:.0f} ns fits")
    return best


def compression(linear, measured):
    """Shortfall e0 at +1 V and its e-fold scale from points near the top of the output range.

    shortfall = e0 exp((linear - 1) / scale); points that fall short by less than 50 uV carry no
    information, and with fewer than two left the stage is taken as uncompressed.
    """
    shortfall = np.asarray(linear, dtype=float) - np.asarray(measured, dtype=float)
    linear = np.asarray(linear, dtype=float)
    keep = shortfall > 50e-6
    if np.count_nonzero(keep) < 2 or np.ptp(linear[keep]) <= 0:
        return 0.0, 0.1
    slope, intercept = np.polyfit(linear[keep] - 1.0, np.log(shortfall[keep]), 1)
    if not slope > 0:
        return 0.0, 0.1
    return float(np.exp(intercept)), float(1.0 / slope)


def sample_lag(time, lit, dark, held_lit, held_dark, values, instant, longest=500e-9, step=0.25e-9):
    """Lag of the held column level behind the pixel node, from a lit and a dark pixel sampled
    at the same instant by the same hold.

    Both holds take the same dip from their opening switches, so the difference of the held
    levels is the follower's difference of the two pixel nodes, each taken one lag earlier.
    """
    time = np.asarray(time, dtype=float)
    wanted = held_lit - held_dark
    best, best_error = None, math.inf
    for delay in np.arange(0.0, longest + step / 2, step):
        nodes = np.array([np.interp(instant - delay, time, lit), np.interp(instant - delay, time, dark)])
        levels = follower_level(values, nodes)
        error = abs(float(levels[0] - levels[1]) - wanted)
        if error < best_error:
            best, best_error = float(delay), error
    if best is None or best >= longest:
        raise ModelError(f"sample lag: no delay up to {longest * 1e9:.0f} ns fits")
    return best


def chain(codes, swings, pga, out, span, levels=None, lowest=2):
    """PGA gains, pedestal, offset and compression, SHA gain and offset.

    v_pga = L - e0 exp((L - 1) / scale), L = G_code (swing + pedestal + k level) + pga_offset
    v_out = a v_pga - a/2 (REFT - REFB) + sha_offset

    level is the reference column level against its dark level. Gain code 3 carries the most
    swings: its `lowest` smallest set a first line, and its others the compression, which is then
    taken out of every point before the lines of all four codes. Points at another level give
    the pedestal's slope k against it.
    """
    codes = np.asarray(codes, dtype=int)
    swings = np.asarray(swings, dtype=float)
    pga = np.asarray(pga, dtype=float)
    out = np.asarray(out, dtype=float)
    levels = np.zeros_like(swings) if levels is None else np.asarray(levels, dtype=float)
    shifted = np.abs(levels) > 1e-6
    all_codes, all_swings, all_pga = codes, swings, pga
    codes, swings, pga = codes[~shifted], swings[~shifted], pga[~shifted]
    for code in range(4):
        pick = codes == code
        if np.count_nonzero(pick) < 2 or np.ptp(swings[pick]) <= 0:
            raise ModelError(f"chain: gain code {code} needs two different swings")

    # Compression from the top of gain code 3
    pick = np.nonzero(codes == 3)[0]
    order = pick[np.argsort(swings[pick])]
    e0, scale = 0.0, 0.1
    if order.size > lowest:
        slope, intercept = np.polyfit(swings[order[:lowest]], pga[order[:lowest]], 1)
        top = order[lowest:]
        e0, scale = compression(slope * swings[top] + intercept, pga[top])
    corrected = pga.copy()
    for _ in range(5):
        corrected = pga + e0 * np.exp((corrected - 1.0) / scale)

    values = {"pga_compress": e0, "pga_compress_scale": scale}
    intercepts = []
    for code in range(4):
        pick = codes == code
        slope, intercept = np.polyfit(swings[pick], corrected[pick], 1)
        values[f"pga_gain{code}"] = float(slope)
        intercepts.append(float(intercept))
    gains = np.array([values[f"pga_gain{code}"] for code in range(4)])
    pedestal, offset = np.polyfit(gains, np.array(intercepts), 1)
    values["pedestal"] = float(pedestal)
    values["pga_offset"] = float(offset)

    # Pedestal against the reference level, from the shifted points of gain code 3
    values["pedestal_level"] = 0.0
    if np.any(shifted):
        if np.any(all_codes[shifted] != 3):
            raise ModelError("chain: a shifted reference level must be at gain code 3")
        gain = values["pga_gain3"]
        level_pga = all_pga[shifted]
        for _ in range(5):
            level_pga = all_pga[shifted] + e0 * np.exp((level_pga - 1.0) / scale)
        residual = level_pga - (gain * (all_swings[shifted] + pedestal) + offset)
        pick = np.concatenate([residual / gain, [0.0]])
        points = np.concatenate([levels[shifted], [0.0]])
        values["pedestal_level"] = float(np.polyfit(points, pick, 1)[0])
    slope, intercept = np.polyfit(all_pga, out, 1)
    values["sha_gain"] = float(slope)
    values["sha_offset"] = float(intercept + 0.5 * slope * span)
    return values


def time_constant(time, signal, start, stop, tolerance):
    """One time constant that reaches `tolerance` of the final value when the signal does.

    The final value is the signal at `stop`; the settling time is the last instant after `start`
    at which the signal is farther from it than `tolerance`.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise ModelError("time constant: too few points in the window")
    final = float(np.interp(stop, time, signal))
    initial = float(np.interp(start, time, signal))
    step = abs(final - initial)
    if step <= tolerance:
        raise ModelError(f"time constant: step of {step * 1e3:.3f} mV is within the tolerance")
    outside = np.nonzero(np.abs(signal[window] - final) > tolerance)[0]
    settled = time[window][outside[-1]] if outside.size else start
    if settled <= start:
        raise ModelError("time constant: the signal starts inside the tolerance")
    return float((settled - start) / math.log(step / tolerance))
