# ------------------------------------------------------------------------------
# compare.py : model against transistor step responses
# ------------------------------------------------------------------------------

import numpy as np

from .parameters import ModelError


def _sequence(values, name):
    if values is None:
        raise ModelError(f"the {name} response is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"the {name} response holds a value that is not a number") from None
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"the {name} response must be a non-empty sequence")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"the {name} response holds a value that is not a number")
    return values


def agreement_pct(model_errors, transistor_errors):
    """Largest difference between the two responses, in percent of the
    transistor response's peak magnitude. Both start at the step cycle."""
    model_errors = _sequence(model_errors, "model")
    transistor_errors = _sequence(transistor_errors, "transistor")
    if model_errors.size != transistor_errors.size:
        raise ModelError(f"the responses hold {model_errors.size} and {transistor_errors.size} cycles")
    peak = np.max(np.abs(transistor_errors))
    if peak == 0:
        raise ModelError("the transistor response never leaves zero")
    return float(np.max(np.abs(model_errors - transistor_errors)) / peak * 100)
