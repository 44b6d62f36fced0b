import numbers

import numpy as np

from .errors import MeasurementError

CODES = tuple(range(-31, 32))
PINS = ("trim0", "trim1", "trim2", "trim3", "trim4", "trim5")

# the search reads codes this far on each side of the straight-line estimate, and moves on while
# the least output lies at an end of its window
WINDOW = 3


def code_pins(code):
    """Pin levels (0 or 1) for a signed trim code, trim5 being the sign.

    Code 0 is driven as magnitude 0 with trim5 at 1.
    """
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not -31 <= code <= 31:
        raise MeasurementError(f"trim code {code!r} is not an integer in -31..31")
    code = int(code)
    magnitude = abs(code)
    levels = {pin: (magnitude >> bit) & 1 for bit, pin in enumerate(PINS[:5])}
    levels["trim5"] = 0 if code < 0 else 1
    return levels


def code_outputs(outputs):
    outputs = np.asarray(outputs, dtype=float)
    if outputs.shape != (len(CODES),):
        raise MeasurementError(f"need {len(CODES)} outputs for codes -31..31, got shape {outputs.shape}")
    if not np.all(np.isfinite(outputs)):
        raise MeasurementError("DAC outputs contain NaN or infinity")
    return outputs


def cover_margin_pa(low, high):
    """Output current (pA) by which codes -31 and +31 reach beyond zero, the lesser of the two."""
    return min(high, -low) * 1e12


def dac_figures(outputs, slope):
    """DAC figures from the zero-input output current (A) of every code, in order -31..31.

    slope is the transfer slope measured in the same run and refers output steps to the input.
    """
    outputs = code_outputs(outputs)
    if not slope > 0:
        raise MeasurementError(f"slope {slope} is not positive, DAC cannot be referred to the input")

    steps = np.diff(outputs)
    lsb = np.polyfit(np.asarray(CODES, dtype=float), outputs, 1)[0]
    return {
        "monotonic": int(np.all(steps > 0)),
        "lsb_na": lsb / slope * 1e9,
        "step_max_na": float(np.max(steps)) / slope * 1e9,
        "span_na": (outputs[-1] - outputs[0]) / slope * 1e9,
        "offset_untrimmed_pa": outputs[CODES.index(0)] * 1e12,
        "cover_margin_pa": cover_margin_pa(outputs[0], outputs[-1]),
    }


def trim_search(outputs, codes=CODES):
    """Code with the least |i_out| at zero input, among codes (every code by default).

    Ties go to the smaller |code|, then to the positive code.
    """
    codes = tuple(int(code) for code in codes)
    outputs = np.asarray(outputs, dtype=float)
    if codes == CODES:
        outputs = code_outputs(outputs)
    elif outputs.shape != (len(codes),) or not codes or not np.all(np.isfinite(outputs)):
        raise MeasurementError(f"need {len(codes)} finite outputs for codes {codes[0] if codes else ''}.., "
                               f"got shape {outputs.shape}")
    if any(not -31 <= code <= 31 for code in codes) or len(set(codes)) != len(codes):
        raise MeasurementError(f"codes {codes} are not distinct codes in -31..31")
    best = min(range(len(codes)), key=lambda index: (abs(outputs[index]), abs(codes[index]), -codes[index]))
    return codes[best]


def estimate_code(low, zero, high):
    """Code that a straight line through the outputs at codes -31, 0 and +31 puts nearest zero output."""
    slope = (high - low) / 62
    if not slope > 0:
        raise MeasurementError(f"DAC output does not rise from code -31 to +31 ({low:g} to {high:g} A)")
    return int(np.clip(np.rint(-zero / slope), -31, 31))


def window(centre, reach=WINDOW):
    """Codes within reach of centre, cut at -31 and +31."""
    return tuple(range(max(-31, centre - reach), min(31, centre + reach) + 1))


def at_edge(code, codes):
    """Whether code is the low or high end of a window that the code range goes on beyond."""
    return (code == codes[0] and code > -31) or (code == codes[-1] and code < 31)
