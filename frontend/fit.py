"""Fit of the front end's envelope model (model/frontend.va) to block simulations."""

import math

import numpy as np


class FitError(Exception):
    pass


# model equations, as in model/frontend.va

def softplus(x):
    return np.logaddexp(0.0, x)


def bridge_current(params, amplitude, supply):
    open_circuit = params["voc_offset"] + params["voc_gain"] * amplitude
    conductance = np.maximum(params["g_offset"] + params["g_gain"] * amplitude, 0.0)
    knee = params["knee"]
    return conductance * knee * softplus((open_circuit - supply) / knee)


def limiter_current(params, supply):
    drive = softplus((supply - params["v_shunt"]) / (2 * params["slope_shunt"]))
    return supply / params["r_divider"] + params["i_shunt"] * drive ** 2


def quiescent_current(params, supply):
    # the logistic step of the model, written with tanh so that a steep trial step can't overflow
    start = 0.5 * (1 + np.tanh((supply - params["v_bias"]) / (2 * params["slope_bias"])))
    return (params["i_bias"] + params["g_bias"] * supply) * start + params["g_leak"] * supply


def net_current(params, amplitude, supply, load):
    """Current into the supply node, less what the load takes."""
    return (bridge_current(params, amplitude, supply) - limiter_current(params, supply)
            - quiescent_current(params, supply) - supply / load)


def settled_supply(params, amplitude, load, low=0.0, high=4.0):
    """The supply at which the bridge feeds exactly the limiter, the bias and the load."""
    if net_current(params, amplitude, low, load) < 0:
        return low
    if net_current(params, amplitude, high, load) > 0:
        raise FitError(f"no settled supply below {high} V at {amplitude} Vpp")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if net_current(params, amplitude, middle, load) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# least squares

def least_squares(residual, start, iterations=500):
    """Levenberg-Marquardt on a vector of weighted residuals, with a numerical Jacobian."""
    p = np.array(start, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for j in range(len(p)):
            delta = 1e-6 * max(abs(p[j]), 1e-9)
            q = p.copy()
            q[j] += delta
            jacobian[:, j] = (residual(q) - r) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        try:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
        except np.linalg.LinAlgError:
            raise FitError("singular normal equations") from None
        trial = p + step
        r_trial = residual(trial)
        cost_trial = float(r_trial @ r_trial)
        if np.isfinite(cost_trial) and cost_trial < cost:
            converged = cost - cost_trial < 1e-12 * cost
            p, r, cost = trial, r_trial, cost_trial
            damping = max(damping / 3, 1e-12)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    if not np.all(np.isfinite(p)):
        raise FitError("the fit left a parameter that is not finite")
    return p, math.sqrt(cost / len(r))


# block fits

BRIDGE = ("voc_offset", "voc_gain", "g_offset", "g_gain", "knee")
LIMITER = ("r_divider", "i_shunt", "v_shunt", "slope_shunt")
QUIESCENT = ("i_bias", "v_bias", "slope_bias", "g_leak", "g_bias")

# weighted rms residual above which a fit is refused
WORST_RESIDUAL = 0.1


def _check(name, residual, *positive):
    if not all(value > 0 for value in positive):
        raise FitError(f"the {name} fit gave a scale that is not positive")
    if not residual <= WORST_RESIDUAL:
        raise FitError(f"the {name} fit leaves an rms residual of {residual:.3g}, over {WORST_RESIDUAL}")


def fit_bridge(amplitude, supply, current, floor=5e-6, ceiling=250e-6):
    """Bridge current against amplitude and held supply. Points above the ceiling lie far below
    any supply the front end settles at, and the floor keeps the knee's tail from dominating."""
    amplitude, supply, current = (np.asarray(x, dtype=float) for x in (amplitude, supply, current))
    used = current < ceiling
    levels = sorted(set(amplitude[used]))
    if len(levels) < 3:
        raise FitError("the bridge fit needs at least three amplitudes")

    # start: each amplitude's conducting points give a line through the supply axis
    zero, slope = [], []
    for level in levels:
        on = used & (amplitude == level) & (current > 20e-6)
        if on.sum() < 2:
            raise FitError(f"fewer than two conducting points at {level} Vpp")
        gain, offset = np.polyfit(supply[on], current[on], 1)
        zero.append(-offset / gain)
        slope.append(-gain)
    voc_gain, voc_offset = np.polyfit(levels, zero, 1)
    g_gain, g_offset = np.polyfit(levels, slope, 1)
    start = [voc_offset, voc_gain, g_offset, g_gain, 0.05]

    a, v, i = amplitude[used], supply[used], current[used]
    weight = 1 / (np.abs(i) + floor)

    def residual(p):
        return (bridge_current(dict(zip(BRIDGE, p)), a, v) - i) * weight

    p, rms = least_squares(residual, start)
    _check("bridge", rms, p[4])
    return dict(zip(BRIDGE, p)), rms


def fit_limiter(supply, current, floor=50e-9):
    """Divider line from the lowest points, then the shunt from a few starts around the supply at
    which it takes a tenth of its largest current, since a start far from the knee diverges."""
    supply, current = np.asarray(supply, dtype=float), np.asarray(current, dtype=float)
    low = supply <= 0.3
    if low.sum() < 3:
        raise FitError("the limiter fit needs points up to 0.3 V")
    r_divider = 1 / np.polyfit(supply[low], current[low], 1)[0]
    shunt = current - supply / r_divider
    knee = float(supply[np.argmax(shunt > 0.1 * shunt.max())])
    top = int(np.argmax(supply))
    weight = 1 / (np.abs(current) + floor)

    def residual(p):
        return (limiter_current(dict(zip(LIMITER, p)), supply) - current) * weight

    best = None
    for v_shunt in (knee - 0.2, knee, knee + 0.4, knee + 0.8):
        for slope in (0.05, 0.15):
            drive = softplus((supply[top] - v_shunt) / (2 * slope))
            start = [r_divider, max(shunt[top], 1e-12) / drive ** 2, v_shunt, slope]
            try:
                found = least_squares(residual, start)
            except FitError:
                continue
            if best is None or found[1] < best[1]:
                best = found
    if best is None:
        raise FitError("no start of the limiter fit converged")
    p, rms = best
    _check("limiter", rms, *p)
    return dict(zip(LIMITER, p)), rms


def fit_quiescent(supply, current, floor=200e-9):
    supply, current = np.asarray(supply, dtype=float), np.asarray(current, dtype=float)
    high = supply > 0.5 * supply.max()
    if high.sum() < 3:
        raise FitError("the quiescent fit needs points over half the sweep")
    slope, offset = np.polyfit(supply[high], current[high], 1)
    start = [max(offset, 1e-8), 0.7, 0.05, 1e-9, max(slope, 1e-9)]
    weight = 1 / (np.abs(current) + floor)

    def residual(p):
        return (quiescent_current(dict(zip(QUIESCENT, p)), supply) - current) * weight

    # The reset's resistor branches draw a current that goes with the supply and only once it has
    # released, so its offset may come out negative; the level and width of the step may not.
    p, rms = least_squares(residual, start)
    _check("quiescent", rms, p[1], p[2])
    return dict(zip(QUIESCENT, p)), rms


# records

def read_points(text, count):
    """The "point SUPPLY CURRENT" lines of a bridge run's log; exactly count of them."""
    points = []
    for line in text.split("\n"):
        if line.startswith("point"):
            fields = line.split()
            try:
                supply, current = float(fields[1]), float(fields[2])
            except (IndexError, ValueError):
                raise FitError(f"unreadable line in the bridge run: {line!r}") from None
            if len(fields) != 3 or not (math.isfinite(supply) and math.isfinite(current)):
                raise FitError(f"unreadable line in the bridge run: {line!r}")
            points.append((supply, current))
    if len(points) != count:
        raise FitError(f"the bridge run printed {len(points)} points, not {count}")
    return points
