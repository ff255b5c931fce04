import math

import numpy

from measure.iip2 import fit, window
from measure.iip3 import intercept_dbm as iip3_dbm
from measure.rf import SOURCE_OHM, dbm, noise_figure_db
from measure.spice import MeasureError

FIT_HZ = (600e6, 960e6)
TONE_HZ = 729e6
TONE_DBM = -30.0
TX_HZ, TX_DBM = 699e6, -26.0
BLOCKER_HZ, BLOCKER_DBM = 714e6, -30.0
IIP2_DBM = (-52.0, -46.0)

# The testbench's grid: a 3 MHz window of 32768 samples, so every tone above falls on a bin
WINDOW_HZ = 3e6
WINDOW_SAMPLES = 32768
STEP_S = 1 / (WINDOW_HZ * WINDOW_SAMPLES)

PARAMETER_NAMES = ("g1_s", "pole_hz", "g2_a_per_v2", "g3_a_per_v3", "noise_v_per_rthz")


# FIT
def one_pole(gm_low, gm_high, f_low=FIT_HZ[0], f_high=FIT_HZ[1]):
    """g1 and pole of |gm| = g1 / sqrt(1 + (f/pole)^2) through two magnitudes.

    A gain that does not fall between the two frequencies has no finite pole, so the best one-pole
    fit in dB is flat at the geometric mean, with the pole at infinity (returned as math.inf).
    """
    if not (gm_low > 0 and gm_high > 0 and 0 < f_low < f_high):
        raise MeasureError("the pole fit needs two positive gains at two rising frequencies")
    if gm_high >= gm_low:
        return math.sqrt(gm_low * gm_high), math.inf
    if gm_high * f_high <= gm_low * f_low:
        raise MeasureError(f"gain falls {20 * math.log10(gm_low / gm_high):.2f} dB from {f_low:.4g} to "
                           f"{f_high:.4g} Hz, faster than one pole can")
    pole_squared = (gm_high**2 * f_high**2 - gm_low**2 * f_low**2) / (gm_low**2 - gm_high**2)
    pole = math.sqrt(pole_squared)
    return gm_low * math.sqrt(1 + (f_low / pole) ** 2), pole


def point_gain(trace, frequency):
    """|i_d / v_src| of an .ac trace that holds exactly one point, at the frequency given."""
    if len(trace.scale) != 1 or abs(trace.scale[0] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"one point at {frequency:.4g} Hz expected, found {trace.scale}")
    source = trace["v(src)"][0]
    if source == 0:
        raise MeasureError("source voltage is zero")
    return abs((trace["i(vlp)"][0] - trace["i(vln)"][0]) / 2) / abs(source)


def signed(coefficient, reference):
    """A real coefficient for the model: the magnitude, with the sign of its real part against g1."""
    ratio = coefficient / reference
    return abs(coefficient) if ratio.real >= 0 else -abs(coefficient)


def polynomial_terms(tones):
    """g2 and g3 of the model from three single tones of rising level.

    The tones must pass the IIP2 bench's own square-law window. g2 comes from the lower two tones,
    as the intercept does; g3 from the compression of the fundamental between the lowest and the
    highest, the widest spread of level there is.
    """
    window(tones)
    ordered = sorted(tones, key=lambda tone: abs(tone[0]))
    g1, g2, _, _ = fit(ordered[0:2])
    g1_wide, _, g3, _ = fit([ordered[0], ordered[2]])
    return signed(g2, g1), signed(g3, g1_wide)


def noise_density(trace, frequency=TONE_HZ):
    """Input-referred noise density in V/sqrt(Hz) at one frequency of a .noise trace."""
    matches = [n for n, f in enumerate(trace.scale) if abs(f - frequency) <= 1e-6 * frequency]
    if len(matches) != 1:
        raise MeasureError(f"no single noise point at {frequency:.6g} Hz")
    density = trace["inoise_spectrum"][matches[0]]
    if not density > 0:
        raise MeasureError("input noise density is not positive")
    return density


def parameter_text(corner, parameters):
    """The model's parameter file, a sentence first."""
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# Parameters of the LNA model, fitted by the model bench at corner {corner}."]
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        lines.append(f"{name} = {value:.9e}")
    return "\n".join(lines) + "\n"


# MODEL OUTPUT
def read_model_output(path):
    """Columns time, vs and id of the model testbench; the window must be whole."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = numpy.loadtxt(stream, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if header != ["time", "vs", "id"] or data.shape[1] != 3:
        raise MeasureError(f"{path}: not a model output (columns {header})")
    if len(data) == 0 or len(data) % WINDOW_SAMPLES:
        raise MeasureError(f"{path}: {len(data)} samples, a whole number of {WINDOW_SAMPLES}-sample windows needed")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: not finite")
    return data[:, 1], data[:, 2]


def bin_of(frequency):
    index = frequency / WINDOW_HZ
    if abs(index - round(index)) > 1e-6:
        raise MeasureError(f"{frequency:.6g} Hz is not on the {WINDOW_HZ:.3g} Hz grid")
    return int(round(index))


def phasor(values, frequency):
    """Complex amplitude at one bin, over the first window."""
    spectrum = numpy.fft.rfft(values[:WINDOW_SAMPLES])
    return 2 * spectrum[bin_of(frequency)] / WINDOW_SAMPLES


def model_gm(source, output, frequency=TONE_HZ):
    vs, fundamental = phasor(source, frequency), phasor(output, frequency)
    if abs(vs) == 0:
        raise MeasureError("the model's source holds no tone")
    return abs(fundamental) / abs(vs)


def model_tone(source, output, frequency=TONE_HZ):
    """(source, fundamental, second harmonic) of one run, as measure.iip2 takes them."""
    return phasor(source, frequency), phasor(output, frequency), phasor(output, 2 * frequency)


def model_iip2_dbm(tones):
    g1, g2, _, _ = fit(tones)
    if g2 == 0:
        raise MeasureError("the model gives no second harmonic")
    return 10 * math.log10((abs(g1) / abs(g2)) ** 2 / (8 * SOURCE_OHM) / 1e-3)


def model_iip3_dbm(source, output, gm):
    tx, blocker = abs(phasor(source, TX_HZ)), abs(phasor(source, BLOCKER_HZ))
    product = abs(phasor(output, 2 * BLOCKER_HZ - TX_HZ))
    if product == 0 or gm <= 0:
        raise MeasureError("no third-order product or no gain")
    return iip3_dbm(dbm(tx), dbm(blocker), dbm(product / gm))


def input_noise_density(output, g1, pole, band=FIT_HZ):
    """Input-referred density in V/sqrt(Hz): output power in each bin of the band over the model's
    own |g1 H(f)|^2, averaged over bins and windows. The whole band gives enough bins for the
    average to settle within a few percent."""
    windows = len(output) // WINDOW_SAMPLES
    if windows < 4:
        raise MeasureError(f"{windows} windows of noise, at least 4 needed")
    if not (g1 > 0 and pole > 0):
        raise MeasureError("the model's gain and pole must be positive")
    low, high = bin_of(band[0]), bin_of(band[1])
    frequencies = numpy.arange(low, high + 1) * WINDOW_HZ
    gain_squared = g1**2 / (1 + (frequencies / pole) ** 2)
    power = 0.0
    for n in range(windows):
        spectrum = numpy.fft.rfft(output[n * WINDOW_SAMPLES:(n + 1) * WINDOW_SAMPLES])
        power += numpy.mean(numpy.abs(spectrum[low:high + 1]) ** 2 / gain_squared)
    return math.sqrt(2 * STEP_S * power / windows / WINDOW_SAMPLES)


def model_nf_db(output, g1, pole):
    density = input_noise_density(output, g1, pole)
    if density == 0:
        raise MeasureError("the model made no noise")
    return noise_figure_db(density)


def gm_error_db(gm_model, gm_transistor):
    if gm_model <= 0 or gm_transistor <= 0:
        raise MeasureError("a transconductance is not positive")
    return abs(20 * math.log10(gm_model / gm_transistor))
