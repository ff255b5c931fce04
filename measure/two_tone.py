from measure.ac import transconductance
from measure.rf import dbm, spectrum
from measure.spice import MeasureError, main, read_wrdata

BASE_HZ = 3e6
RX_BIN, TX_BIN, BLOCKER_BIN = 243, 476, 233
START_S = 20 / 729e6
POINTS_PER_PERIOD = 243 * 512
RX_DBM, TX_DBM, BLOCKER_DBM = -60.0, -26.0, -30.0
LEVEL_TOLERANCE_DB = 0.1
MATCH_TOLERANCE = 1e-3


def run_spectra(trace):
    """Source Rx, Tx and blocker phasors and the output phasor at the Rx frequency of one run."""
    bins = [RX_BIN, TX_BIN, BLOCKER_BIN]
    source = spectrum(trace.scale, trace["v(src)"], BASE_HZ, START_S, 1, bins, POINTS_PER_PERIOD)
    output = [(p - n) / 2 for p, n in zip(trace["i(vlp)"], trace["i(vln)"])]
    [product] = spectrum(trace.scale, output, BASE_HZ, START_S, 1, [RX_BIN], POINTS_PER_PERIOD)
    return source, product


def intercept(gm, plain, inverted):
    """IIP2 in dBm and the input-referred IM2 in dBm from the two runs and the gm at 729 MHz."""
    (rx, tx, blocker), product = plain
    (rx_inverted, tx_again, blocker_again), product_inverted = inverted
    for name, measured, expected in [("Rx", rx, RX_DBM), ("inverted Rx", rx_inverted, RX_DBM),
                                     ("Tx", tx, TX_DBM), ("blocker", blocker, BLOCKER_DBM)]:
        if measured == 0 or abs(dbm(abs(measured)) - expected) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"{name} at {dbm(abs(measured)) if measured else float('-inf'):.2f} dBm, "
                               f"{expected} dBm expected")
    if abs(rx + rx_inverted) > MATCH_TOLERANCE * abs(rx):
        raise MeasureError("the second run's Rx tone is not the first one inverted")
    if abs(tx - tx_again) > MATCH_TOLERANCE * abs(tx) or abs(blocker - blocker_again) > MATCH_TOLERANCE * abs(blocker):
        raise MeasureError("Tx or blocker differs between the two runs")
    if gm <= 0:
        raise MeasureError("no gain at 729 MHz")

    im2 = (product + product_inverted) / 2
    if im2 == 0:
        raise MeasureError("no second-order product")
    im2_dbm = dbm(abs(im2) / gm)
    return dbm(abs(tx)) + dbm(abs(blocker)) - im2_dbm, im2_dbm


def figures(directory):
    gm = transconductance(read_wrdata(directory / "two_tone_gm"))
    plain = run_spectra(read_wrdata(directory / "two_tone_rx"))
    inverted = run_spectra(read_wrdata(directory / "two_tone_inverted"))
    iip2, im2 = intercept(gm, plain, inverted)
    return {"iip2_dbm": iip2, "im2_dbm": im2, "gm_ms": 1e3 * gm}


if __name__ == "__main__":
    main(figures)
