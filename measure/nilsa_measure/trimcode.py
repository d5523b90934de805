"""Capacitor code from trim ramp counts"""

import math
import numbers

from .errors import MeasureError

COUNT_MAX = 255
CODE_MAX = 7
UNITS_BASE = 3
UNITS_NOMINAL = 5


def _check_count(name, count):
    if count is None:
        raise MeasureError(f"{name}: no comparator trip")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral):
        raise MeasureError(f"{name}: {count!r} is not an integer count")
    if not 0 <= count <= COUNT_MAX:
        raise MeasureError(f"{name}: {count} lies outside 0 to {COUNT_MAX}")
    return int(count)


def _nearest_code(value, nominal):
    """Code k in 0..7 that minimises |(3 + k)*value - 5*nominal|.

    The first minimum is kept, as the sequencer does, so a tie takes the lower k.
    """
    errors = [abs((UNITS_BASE + code) * value - UNITS_NOMINAL * nominal) for code in range(CODE_MAX + 1)]
    return errors.index(min(errors))


def trim_code(count_pos, count_neg, s_nom):
    """Code k in 0..7 that minimises |(3 + k)*S - 5*s_nom|, the lower k on a tie."""
    total = _check_count("count_pos", count_pos) + _check_count("count_neg", count_neg)
    if isinstance(s_nom, bool) or not isinstance(s_nom, numbers.Real) or not s_nom > 0 \
            or not math.isfinite(s_nom):
        raise MeasureError(f"nominal sum {s_nom!r} must be a positive number")

    return _nearest_code(total, s_nom)


def code_for_rc(rc, rc_nominal):
    """Code k in 0..7 that the trim rule picks for an RC of rc at code 010, the lower k on a tie.

    The counts of the trim are proportional to the RC at code 010, so the rule
    |(3 + k)*S - 5*S_nom| becomes |(3 + k)*rc - 5*rc_nominal|.
    """
    if not (math.isfinite(rc) and math.isfinite(rc_nominal)) or rc <= 0 or rc_nominal <= 0:
        raise MeasureError(f"RC {rc!r} and nominal {rc_nominal!r} must be positive and finite")
    return _nearest_code(rc, rc_nominal)


def rc_error_pct(rc, rc_nominal):
    """RC error against nominal in percent."""
    if not (math.isfinite(rc) and math.isfinite(rc_nominal)) or rc <= 0 or rc_nominal <= 0:
        raise MeasureError(f"RC {rc!r} and nominal {rc_nominal!r} must be positive and finite")
    return abs(rc / rc_nominal - 1.0) * 100.0
