import math
import re

from .errors import MeasurementError

TOP_CODE = 15
ALL_CODES = tuple(range(TOP_CODE + 1))
WINDOW_DB = 20.0


def parse_codes(text):
    """Ramp codes from a comma list or 'all', rising, without repeats, and holding both ends of the ramp."""
    text = text.strip()
    if text.lower() == "all":
        return ALL_CODES
    if not re.fullmatch(r"\d+(\s*,\s*\d+)*", text):
        raise MeasurementError(f"ramp codes '{text}' are neither a comma list of whole numbers nor 'all'")
    codes = [int(word) for word in text.split(",")]
    outside = [code for code in codes if code > TOP_CODE]
    if outside:
        raise MeasurementError(f"ramp codes {outside} lie above {TOP_CODE}")
    if len(set(codes)) != len(codes):
        raise MeasurementError(f"ramp codes '{text}' repeat a code")
    if 0 not in codes or TOP_CODE not in codes:
        raise MeasurementError(f"ramp codes '{text}' must hold 0 and {TOP_CODE}, which give the span")
    return tuple(sorted(codes))


def ramp_figures(outputs, window_db=WINDOW_DB):
    """Span, largest step between neighbouring codes near full output, and falls, of the output in dBm at each code.

    Neighbouring codes differ by one, and both of their outputs must lie within window_db of the
    output at the top code. A fall is a pair of codes next to each other in the list whose output
    drops as the code rises.
    """
    for code, value in outputs.items():
        if not math.isfinite(value):
            raise MeasurementError(f"the output at code {code} is {value}")
    missing = [code for code in (0, TOP_CODE) if code not in outputs]
    if missing:
        raise MeasurementError(f"no output at code {', '.join(map(str, missing))}, so no span")
    codes = sorted(outputs)
    floor = outputs[TOP_CODE] - window_db
    steps = [(abs(outputs[code + 1] - outputs[code]), code) for code in codes
             if code + 1 in outputs and min(outputs[code], outputs[code + 1]) >= floor]
    if not steps:
        raise MeasurementError(f"no two neighbouring codes among {codes} lie within {window_db:g} dB of code {TOP_CODE}")
    step, lower = max(steps)
    falls = [(first, second) for first, second in zip(codes, codes[1:]) if outputs[second] < outputs[first]]
    return {"span_db": outputs[TOP_CODE] - outputs[0], "step_db": step, "step_codes": (lower, lower + 1), "falls": falls}
