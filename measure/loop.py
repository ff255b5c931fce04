import cmath
import math

from measure.spice import MeasureError

WINDOW = 2.0


def loop_gain(voltage_run, current_run, forward="v(gate)", returned="v(fb)", probe="i(vinj)"):
    """Tian's loop gain from a voltage and a current injection at the same probe.

    The probe source runs from the forward side (+) to the returned side (-), and the test current
    enters the returned side. Positive T at low frequency means negative feedback.
    """
    if voltage_run.scale != current_run.scale:
        raise MeasureError("the two injections were not swept alike")
    gain = []
    for n in range(len(voltage_run)):
        forward_voltage = voltage_run[forward][n]
        returned_voltage = voltage_run[returned][n]
        probe_current = current_run[probe][n]
        if forward_voltage == 0 or probe_current == 0:
            raise MeasureError("probe reads zero")
        voltage_gain = -returned_voltage / forward_voltage
        current_gain = -(1 + probe_current) / probe_current
        denominator = voltage_gain + current_gain + 2
        if denominator == 0:
            raise MeasureError("loop gain undefined")
        gain.append((voltage_gain * current_gain - 1) / denominator)
    return gain


def unwrapped_phase(values):
    """Phase in degrees, unwrapped from the first point."""
    phase = [math.degrees(cmath.phase(values[0]))]
    for value in values[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        phase.append(phase[-1] + (step + 180) % 360 - 180)
    return phase


def unity_crossings(frequency, gain, start_range_deg=(-45.0, 45.0)):
    """Frequency and phase margin in degrees of every unity crossing of a negative feedback loop."""
    if len(frequency) != len(gain) or len(gain) < 2:
        raise MeasureError("loop gain sweep too short")
    if any(value == 0 for value in gain):
        raise MeasureError("loop gain reads zero")
    phase = unwrapped_phase(gain)
    if not start_range_deg[0] <= phase[0] <= start_range_deg[1]:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} degrees, not a negative feedback loop")

    crossings = []
    for n in range(len(gain) - 1):
        if (abs(gain[n]) >= 1) != (abs(gain[n + 1]) >= 1):
            low, high = math.log10(abs(gain[n])), math.log10(abs(gain[n + 1]))
            share = low / (low - high)
            at = math.exp(math.log(frequency[n]) + share * (math.log(frequency[n + 1]) - math.log(frequency[n])))
            crossings.append((at, 180 + phase[n] + share * (phase[n + 1] - phase[n])))
    if not crossings:
        raise MeasureError("loop gain never crosses unity in the sweep")
    if abs(gain[-1]) >= 1:
        raise MeasureError(f"loop gain still {abs(gain[-1]):.3g} at {frequency[-1]:.4g} Hz")
    return crossings


def phase_margin(frequency, gain):
    """Smallest margin in degrees over every unity crossing."""
    return min(margin for _, margin in unity_crossings(frequency, gain))


def least_squares(rows, targets):
    """Real least-squares solution by modified Gram-Schmidt, for a handful of columns."""
    count = len(rows[0])
    columns = [[row[k] for row in rows] for k in range(count)]
    basis, upper = [], [[0.0] * count for _ in range(count)]
    for k, column in enumerate(columns):
        vector = list(column)
        for j, previous in enumerate(basis):
            upper[j][k] = sum(a * b for a, b in zip(previous, vector))
            vector = [a - upper[j][k] * b for a, b in zip(vector, previous)]
        norm = math.sqrt(sum(a * a for a in vector))
        if norm <= 1e-12 * max(1e-300, math.sqrt(sum(a * a for a in column))):
            raise MeasureError("impedance fit is singular")
        upper[k][k] = norm
        basis.append([a / norm for a in vector])
    projected = [sum(a * b for a, b in zip(vector, targets)) for vector in basis]
    solution = [0.0] * count
    for k in reversed(range(count)):
        solution[k] = (projected[k] - sum(upper[k][j] * solution[j] for j in range(k + 1, count))) / upper[k][k]
    return solution


def pole_pair_fit(frequency, values, natural_hz):
    """Natural frequency and damping ratio of the pole pair that a rational fit finds near natural_hz.

    Z (1 + b1 s + b2 s^2) = N(s) is solved in the least-squares sense over a factor of WINDOW
    either side, with s scaled to the pair's frequency. N runs from s^-3 to s^2, so that poles and
    zeros well outside the window, which look like powers of s inside it, do not bend the pair.
    """
    rows, targets = [], []
    for f, z in zip(frequency, values):
        if natural_hz / WINDOW <= f <= natural_hz * WINDOW:
            s = 1j * f / natural_hz
            row = [s**power for power in range(-3, 3)] + [-z * s, -z * s * s]
            rows += [[complex(a).real for a in row], [complex(a).imag for a in row]]
            targets += [z.real, z.imag]
    if len(rows) < 20:
        raise MeasureError(f"too few points near {natural_hz:.4g} Hz")
    *_, b1, b2 = least_squares(rows, targets)
    if b2 <= 0:
        return None
    return natural_hz / math.sqrt(b2), b1 / (2 * math.sqrt(b2))


def damping_ratios(frequency, values):
    """Natural frequency and damping ratio of each complex pole pair seen in a driving-point response.

    A pole pair of damping zeta makes -d(phase)/d(ln w) peak near its natural frequency, so each
    local peak of that slope marks one pair. A zero nearby flattens the slope, so the damping
    itself comes from a rational fit around the peak.
    """
    if len(frequency) != len(values) or len(values) < 5:
        raise MeasureError("impedance sweep too short")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise MeasureError("impedance sweep does not rise")
    if any(value == 0 for value in values):
        raise MeasureError("impedance reads zero")
    phase = [math.radians(value) for value in unwrapped_phase(values)]
    log_frequency = [math.log(f) for f in frequency]
    slope = [-(phase[n + 1] - phase[n]) / (log_frequency[n + 1] - log_frequency[n]) for n in range(len(phase) - 1)]

    # A lone real pole also makes a peak, and its fit returns nothing
    pairs = []
    for n in range(1, len(slope) - 1):
        if slope[n] > 0 and slope[n] >= slope[n - 1] and slope[n] > slope[n + 1]:
            pair = pole_pair_fit(frequency, values, math.sqrt(frequency[n] * frequency[n + 1]))
            if pair is not None:
                pairs.append(pair)
    if not pairs:
        raise MeasureError("no pole pair inside the sweep")
    return pairs


def margin_from_damping(zeta):
    """Phase margin in degrees of the second-order loop that closes with this damping ratio."""
    if zeta <= 0:
        raise MeasureError(f"damping ratio {zeta:.3g} is not positive")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))
