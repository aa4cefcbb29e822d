import numpy as np

from .waves import MeasureError


def settling_cycles(error_deg, share=0.1, final_cycles=16):
    """Cycles from the first sample until the error stays within share of its initial deviation.

    The deviation is taken from the mean of the last final_cycles samples, and the crossing into the band
    is interpolated between the last sample outside it and the next, so the result is fractional.
    """
    error = np.asarray(error_deg, dtype=float)
    if error.ndim != 1 or not np.all(np.isfinite(error)):
        raise MeasureError("settling: the errors must be one finite sequence")
    if final_cycles < 1 or len(error) < final_cycles + 2:
        raise MeasureError(f"settling: {len(error)} cycles, at least {final_cycles + 2} are needed")
    return settling_to_cycles(error, float(np.mean(error[-final_cycles:])), share, final_cycles)


def settling_to_cycles(error_deg, final, share=0.1, after=4):
    """Cycles from the first sample until the error stays within share of its initial deviation from final, a
    settled value found elsewhere (the fixed point of a law fitted to a short run); at least after samples must
    follow inside the band. The crossing is interpolated as in settling_cycles."""
    error = np.asarray(error_deg, dtype=float)
    if error.ndim != 1 or not np.all(np.isfinite(error)) or not np.isfinite(final):
        raise MeasureError("settling: the errors and the final value must be finite")
    if not 0 < share < 1 or after < 1:
        raise MeasureError(f"settling: share must lie between 0 and 1 and after be at least 1 ({share}, {after})")
    if len(error) < after + 2:
        raise MeasureError(f"settling: {len(error)} cycles, at least {after + 2} are needed")
    deviation = np.abs(error - final)
    bound = share * deviation[0]
    if not bound > 0:
        raise MeasureError("settling: the sequence starts at its final value, so there is no step")
    outside = np.flatnonzero(deviation > bound)
    last = int(outside[-1])
    if last >= len(error) - after:
        raise MeasureError(f"settling: the error leaves {share:.0%} of its initial deviation within the last "
                           f"{after} cycles")
    return float(last + (deviation[last] - bound) / (deviation[last] - deviation[last + 1]))


def settling_error_pct(transistor_cycles, model_cycles):
    """Settling time of the model against the transistors', |t_tr - t_model| / t_tr in percent."""
    if not transistor_cycles > 0 or not model_cycles > 0:
        raise MeasureError(f"settling times must be positive ({transistor_cycles}, {model_cycles})")
    return abs(transistor_cycles - model_cycles) / transistor_cycles * 100.0
