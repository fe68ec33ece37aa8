"""Measures and fits of the model bench, on tables that ngspice writes with wrdata."""

import cmath
import math

SETTLE_BAND = 1e-3
READ_AFTER = 8e-6


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column is the scale; names lists the vectors that must follow it, in order.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path}: empty")
    found = lines[0].split()[1:]
    if found != list(names):
        raise MeasureError(f"{path}: columns {found}, expected {list(names)}")
    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path}: scale not increasing")
    return columns


def interpolate(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} outside {x[0]:g} to {x[-1]:g}")
    for index in range(1, len(x)):
        if x[index] >= at:
            share = (at - x[index - 1]) / (x[index] - x[index - 1])
            return y[index - 1] + share * (y[index] - y[index - 1])
    return y[-1]


def crossings(x, y, level, start=None, stop=None):
    """Every x where y passes through level, linearly interpolated, with its direction (+1, -1)."""
    found = []
    for index in range(1, len(x)):
        if start is not None and x[index] < start:
            continue
        if stop is not None and x[index - 1] > stop:
            break
        below, above = y[index - 1] - level, y[index] - level
        if below == above or (below < 0) == (above < 0) and below != 0:
            continue
        if below == 0 and index > 1:
            continue
        at = x[index - 1] + (x[index] - x[index - 1]) * below / (below - above)
        if (start is None or at >= start) and (stop is None or at <= stop):
            found.append((at, 1 if above > below else -1))
    return found


def edges(time, control):
    """Times of the first rising and the first falling edge of a logic waveform, at half swing."""
    low, high = min(control), max(control)
    if high - low <= 0:
        raise MeasureError("control waveform has no edge")
    passes = crossings(time, control, 0.5 * (low + high))
    rising = [at for at, sense in passes if sense > 0]
    falling = [at for at, sense in passes if sense < 0]
    if not rising or not falling:
        raise MeasureError("control waveform lacks a rising or a falling edge")
    return rising[0], falling[0]


def settling(time, pad, edge):
    """Edge to the last SETTLE_BAND crossing of the value read READ_AFTER later, and that value."""
    read = edge + READ_AFTER
    final = interpolate(time, pad, read)
    error = [abs(value - final) for value in pad]
    passes = crossings(time, error, SETTLE_BAND, start=edge, stop=read)
    if not passes:
        raise MeasureError(f"pad never left the {SETTLE_BAND * 1e3:g} mV band after {edge:g} s")
    return passes[-1][0] - edge, final


def slew_rate(time, pad, start, low, high):
    """Rate of a step between low and high after start, from 25 % to 75 % of the swing, in V/s."""
    quarter = low + 0.25 * (high - low)
    three_quarters = low + 0.75 * (high - low)
    first = crossings(time, pad, quarter, start=start)
    second = crossings(time, pad, three_quarters, start=start)
    if not first or not second or second[0][0] <= first[0][0]:
        raise MeasureError(f"no step from {low:g} V to {high:g} V after {start:g} s")
    return abs(three_quarters - quarter) / (second[0][0] - first[0][0])


def loop_figures(frequency, gain):
    """DC gain, unity-gain frequency, phase margin and gain-bandwidth of a loop gain.

    gain holds complex values that start real and positive at the lowest frequency. The
    gain-bandwidth is the DC gain times the frequency where the gain has fallen by 3 dB.
    """
    magnitude = [abs(value) for value in gain]
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    if abs(cmath.phase(gain[0])) > math.radians(30):
        raise MeasureError("loop gain does not start near zero phase")
    phase = [cmath.phase(gain[0])]
    for value in gain[1:]:
        step = cmath.phase(value) - phase[-1]
        phase.append(phase[-1] + (step + math.pi) % (2 * math.pi) - math.pi)

    logf = [math.log(value) for value in frequency]
    logm = [math.log(value) for value in magnitude]

    def falls_to(level):
        for at, sense in crossings(logf, logm, math.log(level)):
            if sense < 0:
                return at
        raise MeasureError(f"loop gain never falls to {level:g}")

    a0 = magnitude[0]
    unity = falls_to(1.0)
    pole = falls_to(a0 / math.sqrt(2))
    margin = 180 + math.degrees(interpolate(logf, phase, unity))
    return {"a0": a0, "ugf_hz": math.exp(unity), "pm_deg": margin, "gbw_hz": a0 * math.exp(pole)}


def buffer_gain(frequency, gm1, gm2, rout, a0, cc, cgate, cload):
    """Open-loop gain of the model's buffer (model/akamux.va) at frequency, into cload at the pad.

    cload is every capacitance at the pad but cc, which the Miller branch adds itself.
    """
    s = 2j * math.pi * frequency
    g1 = gm1 * gm2 * rout / a0
    return gm1 * gm2 / ((g1 + s * cgate) * (1 / rout + s * (cc + cload)) + s * gm2 * cc)


def fit_buffer(ugf_hz, pm_deg, a0, cc, cload, gm2, rout):
    """gm1 and cgate that give the model's buffer this unity-gain frequency and phase margin.

    For a given gm1 the phase at the unity-gain frequency falls as cgate grows, so cgate is
    found by bisection; gm1 then scales the gain to 1 there. gm1 also sets the first stage's
    load at a fixed a0, so the two steps are repeated until gm1 holds still.
    """
    if not 0 < pm_deg < 90:
        raise MeasureError(f"phase margin {pm_deg:g} deg outside what the model can fit")

    def margin(gm1, cgate):
        return 180 + math.degrees(cmath.phase(buffer_gain(ugf_hz, gm1, gm2, rout, a0, cc, cgate, cload)))

    gm1 = 2 * math.pi * ugf_hz * cc
    for _ in range(100):
        low, high = 1e-18, 1e-6
        if not margin(gm1, high) < pm_deg < margin(gm1, low):
            raise MeasureError(f"phase margin {pm_deg:g} deg out of the fit's range")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if margin(gm1, middle) > pm_deg:
                low = middle
            else:
                high = middle
        cgate = math.sqrt(low * high)
        scaled = gm1 / abs(buffer_gain(ugf_hz, gm1, gm2, rout, a0, cc, cgate, cload))
        if abs(scaled / gm1 - 1) < 1e-9:
            return scaled, cgate
        gm1 = scaled
    raise MeasureError("buffer fit did not converge")


def fit_loop(frequency, gain, a0, cc, cload, gm2, rout, start, band=(1 / 3, 2)):
    """gm1 and cgate whose model gain is nearest the measured loop gain around its crossover.

    The error is the sum of |log(model / measured)|^2 over the points from band[0] to band[1]
    times the unity-gain frequency, which set the closed loop's poles and so the linear
    settling. start is the (gm1, cgate) to search from, for example fit_buffer's.
    """
    unity = loop_figures(frequency, gain)["ugf_hz"]
    points = [(at, value) for at, value in zip(frequency, gain)
              if band[0] * unity <= at <= band[1] * unity]
    if len(points) < 4:
        raise MeasureError(f"{len(points)} points of the loop gain around its crossover")

    def cost(position):
        gm1, cgate = math.exp(position[0]), math.exp(position[1])
        return sum(abs(cmath.log(buffer_gain(at, gm1, gm2, rout, a0, cc, cgate, cload) / value)) ** 2
                   for at, value in points)

    position = [math.log(start[0]), math.log(start[1])]
    best = cost(position)
    step = 0.1
    for _ in range(10000):
        if step < 1e-8:
            return math.exp(position[0]), math.exp(position[1])
        for axis, sign in ((0, 1), (0, -1), (1, 1), (1, -1)):
            trial = list(position)
            trial[axis] += sign * step
            value = cost(trial)
            if value < best:
                position, best = trial, value
                break
        else:
            step /= 2
    raise MeasureError("loop fit did not converge")


def worst(first, second):
    """The value of larger magnitude; the first where both are equal."""
    return second if abs(second) > abs(first) else first
