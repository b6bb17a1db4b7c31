# ======================================================================
# fitted.py  Fit of the drawn-path figures, as the library reads it
# ======================================================================

import functools
import json
import math
from pathlib import Path

from russet.models import ModelError

FIT_FILE   = Path(__file__).resolve().parent / "fit.json"
COMMAND    = "python3 -m russet.models.fit"

# fitted range; the model refuses a geometry outside it
TURNS      = {"inductor2": (1, 2, 3, 4, 5), "inductor3": (1, 2, 3)}
SPACINGS   = (2.0, 3.0, 4.0)
INNER_HIGH = 300.0
# the marker takes 10 um of leads each side and must stay inside GFil.i (400 um)
OUTER_HIGH = 380.0

# fit of each quantity in ln(w / 10 um), ln(s / 2.1 um) and ln(d / 150 um), quadratic
SCALES     = (10.0, 2.1, 150.0)
SECONDARY_SCALE = 5.0

QUANTITIES = {
    "inductor2": ("l", "main", "lower"),
    "inductor3": ("lp", "ls", "m", "pmain", "plower", "smain", "slower", "chot", "cpcold", "cscold"),
}


# ----------------------------------------------------------------------
# Basis and coefficients
# ----------------------------------------------------------------------

def features(cell, width, spacing, inner, log=math.log):
    """Basis of the fit in w, s and d (um), numbers or model terms alike.

    log is the logarithm for the kind of value given. A quadratic in the logs, with 1/d for
    the leads of small windings, a cubic in w and
    1/w for the crossings; an inductor3 adds the log of its secondary's width (w - s) / 2
    and 1/(w - s), on which its crossings and dives depend.
    """
    a, b, c = (log(value / scale) for value, scale in zip((width, spacing, inner), SCALES))
    found = [1.0, a, b, c, a * a, b * b, c * c, a * b, a * c, b * c,
             SCALES[2] / inner, a * a * a, a * a * b, 1.0 / width]
    if cell == "inductor3":
        lower = log((width - spacing) / 2 / SECONDARY_SCALE)
        found += [lower, lower * lower, 1.0 / (width - spacing)]
    return found


def evaluate(cell, coefficients, width, spacing, inner):
    return sum(weight * value for weight, value in zip(coefficients, features(cell, width, spacing, inner)))


@functools.lru_cache(maxsize=None)
def load(path=FIT_FILE):
    """The committed fit; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"fit {path} not found; write it with {COMMAND} --fit")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"fit {path} is not JSON: {error}") from None
    for cell, counts in TURNS.items():
        entry = result.get("cells", {}).get(cell)
        if entry is None:
            raise ModelError(f"fit {path} has no cell {cell}")
        for turns in counts:
            fitted = entry.get("turns", {}).get(str(turns))
            width = entry.get("range", {}).get(str(turns))
            if fitted is None or width is None:
                raise ModelError(f"fit {path}: {cell} has no fit for {turns} turns")
            for quantity in QUANTITIES[cell]:
                values = fitted.get(quantity)
                if not isinstance(values, list) or len(values) != len(features(cell, 10.0, 2.0, 100.0)) or \
                        not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                    raise ModelError(f"fit {path}: {cell} {quantity} for {turns} turns is garbled")
    return result
