import math
import sys

from measure.rf import SOURCE_OHM, dbm, phasors
from measure.spice import MeasureError, main, read_wrdata

TONE_HZ = 729e6
SKIP_PERIODS = 8
PERIODS = 16
POINTS_PER_PERIOD = 512
LEVELS_DBM = {"iip2_low": -52.0, "iip2_mid": -46.0, "iip2_high": -40.0}
LEVEL_TOLERANCE_DB = 0.1
HIGHER_ORDER_LIMIT_DB = 1.0
SQUARE_LAW_DB = 12.0
SQUARE_LAW_TOLERANCE_DB = 1.0


def tone(trace):
    """Source fundamental, output fundamental and output second harmonic of one run."""
    start = SKIP_PERIODS / TONE_HZ
    [source, source_second] = phasors(trace.scale, trace["v(src)"], TONE_HZ, start, PERIODS, 2, POINTS_PER_PERIOD)
    output = [(p - n) / 2 for p, n in zip(trace["i(vlp)"], trace["i(vln)"])]
    fundamental, second = phasors(trace.scale, output, TONE_HZ, start, PERIODS, 2, POINTS_PER_PERIOD)
    if abs(source) == 0 or abs(source_second) > 1e-4 * abs(source):
        raise MeasureError("source is not a clean tone")
    return source, fundamental, second


def fit(tones):
    """Complex g1 to g4 of i = g1 v + g2 v^2 + g3 v^3 + g4 v^4 from two tones of different size.

    With v = Re(V exp(jwt)) the fundamental is g1 V + 3/4 g3 V |V|^2 and the second harmonic
    1/2 g2 V^2 + 1/2 g4 V^2 |V|^2, both straight lines in |V|^2.
    """
    if len(tones) != 2:
        raise MeasureError("the fit needs exactly two tones")
    (v_a, first_a, second_a), (v_b, first_b, second_b) = tones
    power_a, power_b = abs(v_a) ** 2, abs(v_b) ** 2
    if abs(power_b - power_a) < 0.2 * max(power_a, power_b):
        raise MeasureError("the two tones are too close in size")

    def line(y_a, y_b):
        slope = (y_b - y_a) / (power_b - power_a)
        return y_a - slope * power_a, slope

    offset1, slope1 = line(first_a / v_a, first_b / v_b)
    offset2, slope2 = line(second_a / v_a**2, second_b / v_b**2)
    return offset1, 2 * offset2, slope1 / 0.75, 2 * slope2


def higher_order_shift_db(g2, g4, amplitude):
    """How far g4 moves the second harmonic at this source amplitude."""
    if g2 == 0:
        raise MeasureError("no second-order term")
    return 20 * math.log10(abs(1 + g4 / g2 * amplitude**2))


def intercept_dbm(tones):
    g1, g2, g3, g4 = fit(tones)
    largest = max(abs(v) for v, _, _ in tones)
    shift = higher_order_shift_db(g2, g4, largest)
    if abs(shift) > HIGHER_ORDER_LIMIT_DB:
        raise MeasureError(f"g4 moves the larger tone's second harmonic by {shift:.2f} dB, so the tones are too large")
    return 10 * math.log10((abs(g1) / abs(g2)) ** 2 / (8 * SOURCE_OHM) / 1e-3)


def hd2_slope_db(smaller, larger):
    """Rise of the output second harmonic per 6 dB of source level between two tones."""
    (v_a, _, second_a), (v_b, _, second_b) = smaller, larger
    if second_a == 0 or second_b == 0:
        raise MeasureError("no second harmonic in the output")
    step_db = 20 * math.log10(abs(v_b) / abs(v_a))
    if step_db < 1.0:
        raise MeasureError("neighbouring tones are too close in size")
    return 20 * math.log10(abs(second_b) / abs(second_a)) * 6.0 / step_db


def rises_as_square(slopes):
    return all(abs(slope - SQUARE_LAW_DB) <= SQUARE_LAW_TOLERANCE_DB for slope in slopes)


def reading(tones):
    """Intercept from the lower two of three tones, with the HD2 slopes and g4's shift beside it.

    square_law is 1 where both slopes lie within 12 +/- 1 dB per 6 dB and g4 moves the middle
    tone's second harmonic by at most 1 dB, and 0 elsewhere.
    """
    if len(tones) != 3:
        raise MeasureError(f"{len(tones)} tones, three needed")
    tones = sorted(tones, key=lambda tone: abs(tone[0]))
    pairs = [tones[0:2], tones[1:3]]
    slopes = [hd2_slope_db(*pair) for pair in pairs]
    fits = [fit(pair) for pair in pairs]
    g1, g2, _, g4 = fits[0]
    shift = higher_order_shift_db(g2, g4, abs(tones[1][0]))
    return {
        "iip2_dbm": 10 * math.log10((abs(g1) / abs(g2)) ** 2 / (8 * SOURCE_OHM) / 1e-3),
        "hd2_slope_low_db": slopes[0],
        "hd2_slope_high_db": slopes[1],
        "g4_shift_db": shift,
        "g2_low_ma_v2": 1e3 * abs(fits[0][1]),
        "g2_high_ma_v2": 1e3 * abs(fits[1][1]),
        "square_law": float(rises_as_square(slopes) and abs(shift) <= HIGHER_ORDER_LIMIT_DB),
    }


def window(tones):
    """The reading, refused unless HD2 rises as a square law and g4 stays small."""
    figures = reading(tones)
    slopes = [figures["hd2_slope_low_db"], figures["hd2_slope_high_db"]]
    if not rises_as_square(slopes):
        shown = ", ".join(f"{slope:.2f}" for slope in slopes)
        raise MeasureError(f"HD2 rises {shown} dB per 6 dB, not {SQUARE_LAW_DB:g} +/- "
                           f"{SQUARE_LAW_TOLERANCE_DB:g}, so the tones are outside the square-law window")
    if abs(figures["g4_shift_db"]) > HIGHER_ORDER_LIMIT_DB:
        raise MeasureError(f"g4 moves the larger tone's second harmonic by {figures['g4_shift_db']:.2f} dB, "
                           "so the tones are too large")
    return figures


def read_tones(directory, levels=LEVELS_DBM):
    tones = []
    for name, level in levels.items():
        source, fundamental, second = tone(read_wrdata(directory / name))
        if abs(dbm(abs(source)) - level) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"{name}: source at {dbm(abs(source)):.2f} dBm, {level} dBm expected")
        tones.append((source, fundamental, second))
    return tones


def window_figures(directory):
    return window(read_tones(directory))


def reading_figures(directory):
    return reading(read_tones(directory))


# The specification's rows print their reading at every corner, so that a run outside the square-law
# window is measured and unmet. The rows of the switch-DC copy are refused outside it.
CHOICES = {"--reading": reading_figures, "--window": window_figures}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CHOICES:
        sys.exit(f"usage: python3 -m measure.iip2 {{{' | '.join(CHOICES)}}}")
    main(CHOICES[sys.argv[1]])
