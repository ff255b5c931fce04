import math
import os

from measure.ac import transconductance
from measure.iip3 import intercept_dbm
from measure.rf import dbm, spectrum
from measure.spice import MeasureError, main, read_wrdata

BASE_HZ = 3e6
BLOCKER_HZ, TONE_HZ = 699e6, 729e6
IM3_HZ = 2 * BLOCKER_HZ - TONE_HZ
IM2_HZ = BLOCKER_HZ + TONE_HZ
TONE_DBM = -60.0
LEVEL_TOLERANCE_DB = 0.1

# The deck's window: one period of 3 MHz after 1 us, at its own step of 1/64 of the 729 MHz period
START_S = 1e-6
POINTS_PER_PERIOD = 243 * 64

# Bins beside each product that only products above the 40th order reach
FLOOR_OFFSETS = (-3, -2, -1, 1, 2, 3)


def bin_of(frequency):
    index = frequency / BASE_HZ
    if abs(index - round(index)) > 1e-6:
        raise MeasureError(f"{frequency:.6g} Hz is not on the {BASE_HZ:.3g} Hz grid")
    return int(round(index))


def floor_bins(frequency):
    return [bin_of(frequency) + offset for offset in FLOOR_OFFSETS]


def gain_loss_db(small_signal_gain, gain):
    """Gain lost to the blocker, positive where the gain falls."""
    if not (small_signal_gain > 0 and gain > 0):
        raise MeasureError("a gain is not positive")
    return 20 * math.log10(small_signal_gain / gain)


def blocker_figures(source, output, small_signal_gain):
    """Compression, desensitisation and intercepts of one run with the blocker and the small tone.

    source holds the phasors of the source at the blocker and the tone, output those of i_d at the
    blocker, the tone, IM3 (2 f_blocker - f_tone) and IM2 (f_blocker + f_tone), and small_signal_gain
    the gain at the blocker and at the tone without the blocker. Both products are referred to the
    input through the small-signal gain at the tone.
    """
    blocker, tone = source
    blocker_out, tone_out, im3, im2 = output
    blocker_gain, tone_gain = small_signal_gain
    if blocker == 0 or tone == 0:
        raise MeasureError("the source lacks the blocker or the tone")
    tone_dbm, blocker_dbm = dbm(abs(tone)), dbm(abs(blocker))
    if abs(tone_dbm - TONE_DBM) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"tone at {tone_dbm:.2f} dBm, {TONE_DBM} dBm expected")
    if im3 == 0 or im2 == 0:
        raise MeasureError("no intermodulation product")

    compression = gain_loss_db(blocker_gain, abs(blocker_out) / abs(blocker))
    desense = gain_loss_db(tone_gain, abs(tone_out) / abs(tone))
    im3_dbm = dbm(abs(im3) / tone_gain)
    im2_dbm = dbm(abs(im2) / tone_gain)
    return {
        "blocker_dbm": blocker_dbm,
        "compression_db": compression,
        "desense_db": desense,
        "iip3_dbm": intercept_dbm(tone_dbm, blocker_dbm, im3_dbm),
        "iip2_dbm": blocker_dbm + tone_dbm - im2_dbm,
        "im3_dbm": im3_dbm,
        "im2_dbm": im2_dbm,
    }


def floor_dbm(phasors, tone_gain):
    """Largest input-referred level among bins where no product falls."""
    largest = max(abs(value) for value in phasors)
    return dbm(largest / tone_gain) if largest > 0 else -math.inf


def expected_level(environment=os.environ):
    text = environment.get("SIGNOFF_BLOCKER_DBM")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_BLOCKER_DBM is not a number: {text!r}") from None


def figures(directory, expected_blocker_dbm=None):
    small_signal_gain = tuple(transconductance(read_wrdata(directory / f"blocker_gm_{frequency / 1e6:.0f}"), frequency)
                              for frequency in (BLOCKER_HZ, TONE_HZ))
    trace = read_wrdata(directory / "blocker_tran")

    source = spectrum(trace.scale, trace["v(src)"], BASE_HZ, START_S, 1,
                      [bin_of(BLOCKER_HZ), bin_of(TONE_HZ)], POINTS_PER_PERIOD)
    current = [(p - n) / 2 for p, n in zip(trace["i(vlp)"], trace["i(vln)"])]
    product_bins = [bin_of(frequency) for frequency in (BLOCKER_HZ, TONE_HZ, IM3_HZ, IM2_HZ)]
    empty_bins = floor_bins(IM3_HZ) + floor_bins(IM2_HZ)
    output = spectrum(trace.scale, current, BASE_HZ, START_S, 1, product_bins + empty_bins, POINTS_PER_PERIOD)

    result = blocker_figures(source, output[:4], small_signal_gain)
    if expected_blocker_dbm is not None and abs(result["blocker_dbm"] - expected_blocker_dbm) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"blocker at {result['blocker_dbm']:.2f} dBm, {expected_blocker_dbm} dBm expected")
    count = len(FLOOR_OFFSETS)
    result["im3_floor_dbm"] = floor_dbm(output[4:4 + count], small_signal_gain[1])
    result["im2_floor_dbm"] = floor_dbm(output[4 + count:], small_signal_gain[1])
    return result


if __name__ == "__main__":
    main(lambda directory: figures(directory, expected_level()))
