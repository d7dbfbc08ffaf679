"""Output 1-dB compression point of the p1db bench"""
from pathlib import Path

from odeline.worst import FigureError
from odeline.wrdata import read_wrdata_real

FILE = "p1db_steps.txt"
SCALE = "freq_hz"
PIN, POUT = "pin_dbm", "pout_dbm"
FREQUENCIES_HZ = (3e9, 9e9, 15e9)
# match the deck's search: a reference step, then five halvings of -24 to +8 dBm
STEPS = 6
BRACKET_MAX_DB = 1.0
COMPRESSION_DB = 1.0
# match a written frequency to its nominal one within the deck's 6 printed digits
FREQUENCY_REL = 1e-5


class P1dbError(FigureError):
    """Steps from which no compression point can be told."""


def compression_point(pin_dbm, pout_dbm, what="steps"):
    """(input dBm, output dBm, small-signal gain dB) at 1 dB compression from one frequency's steps.

    The step of least input power is the reference; its gain is the small-signal gain. The point is
    interpolated linearly in compression between the greatest input still under 1 dB and the least
    input at or past it. It fails where no step reaches 1 dB, where the bracket is wider than the
    search's last halving, and where a step above the bracket falls back under 1 dB.
    """
    if len(pin_dbm) != len(pout_dbm) or len(pin_dbm) < 2:
        raise P1dbError(f"{what}: {len(pin_dbm)} input and {len(pout_dbm)} output powers, 2 or more of each needed")
    steps = sorted(zip(pin_dbm, pout_dbm))
    for (first, _), (second, _) in zip(steps, steps[1:]):
        if first == second:
            raise P1dbError(f"{what}: input power {first:g} dBm is written twice")
    # take the small-signal gain from the weakest step
    reference_dbm, reference_out_dbm = steps[0]
    gain_db = reference_out_dbm - reference_dbm
    compression = [(pin, gain_db - (pout - pin)) for pin, pout in steps[1:]]
    past = [(pin, value) for pin, value in compression if value >= COMPRESSION_DB]
    if not past:
        greatest_pin, greatest_value = compression[-1]
        raise P1dbError(f"{what}: the gain never compresses by {COMPRESSION_DB:g} dB in range: "
                        f"{greatest_value:.4g} dB at the greatest input, {greatest_pin:g} dBm")
    high_pin, high_value = past[0]
    low_pin, low_value = max(((pin, value) for pin, value in [(reference_dbm, 0.0), *compression]
                              if pin < high_pin), key=lambda item: item[0])
    # refuse a curve that falls back under 1 dB above the bracket: the halving assumed it would not
    for pin, value in compression:
        if pin > high_pin and value < COMPRESSION_DB:
            raise P1dbError(f"{what}: compression {value:.4g} dB at {pin:g} dBm falls back under "
                            f"{COMPRESSION_DB:g} dB above {high_pin:g} dBm ({high_value:.4g} dB)")
    if high_pin - low_pin > BRACKET_MAX_DB + 1e-9:
        raise P1dbError(f"{what}: the 1 dB point lies between {low_pin:g} and {high_pin:g} dBm, wider than "
                        f"{BRACKET_MAX_DB:g} dB: it is at or under the search's lowest step")
    pin_at_dbm = low_pin + (COMPRESSION_DB - low_value) * (high_pin - low_pin) / (high_value - low_value)
    return pin_at_dbm, pin_at_dbm + gain_db - COMPRESSION_DB, gain_db


def _frequency_steps(freq_hz, pin_dbm, pout_dbm):
    """{nominal frequency: (input powers, output powers)}; each nominal frequency must hold STEPS steps."""
    grouped = {nominal: ([], []) for nominal in FREQUENCIES_HZ}
    for freq, pin, pout in zip(freq_hz, pin_dbm, pout_dbm):
        nominal = next((f for f in FREQUENCIES_HZ if abs(freq - f) <= FREQUENCY_REL * f), None)
        if nominal is None:
            raise P1dbError(f"a step at {freq / 1e9:.6g} GHz, which the deck does not search")
        grouped[nominal][0].append(pin)
        grouped[nominal][1].append(pout)
    for nominal, (pins, _) in grouped.items():
        if len(pins) != STEPS:
            raise P1dbError(f"{len(pins)} steps at {nominal / 1e9:g} GHz where the deck writes {STEPS}: "
                            "the run stopped or ran twice")
    return grouped


def p1db_figures(freq_hz, pin_dbm, pout_dbm):
    """(figures, note): the output 1-dB point and small-signal gain at each frequency, and the least point."""
    figures, points = [], {}
    for nominal, (pins, pouts) in _frequency_steps(freq_hz, pin_dbm, pout_dbm).items():
        tag = f"{nominal / 1e9:g}g"
        _, op1db_dbm, gain_db = compression_point(pins, pouts, f"{nominal / 1e9:g} GHz")
        points[nominal] = op1db_dbm
        figures += [(f"op1db_{tag}_dbm", op1db_dbm), (f"gain_{tag}_db", gain_db)]
    # pick the least over the frequencies; on a tie, the lowest frequency
    least_at = min(points, key=lambda nominal: (points[nominal], nominal))
    figures.append(("op1db_min_dbm", points[least_at]))
    return figures, f"least output 1-dB point at {least_at / 1e9:g} GHz"


def figures(folder):
    """(figures, note) of the p1db bench from the file it wrote in folder."""
    path = Path(folder) / FILE
    freq_hz, columns = read_wrdata_real(path, SCALE, [PIN, POUT])
    try:
        return p1db_figures(freq_hz, columns[PIN], columns[POUT])
    except ValueError as error:
        raise P1dbError(f"{path}: {error}") from None
