# ---------------------------------------------------------------------------
# compare.py   Difference of two sampled records after gain and delay
# ---------------------------------------------------------------------------
import numpy as np


def fitted_rms(reference, record):
    """RMS of reference minus record, after the record's gain and a small
    delay (first order, through its slope per sample) are fitted."""
    try:
        reference = np.asarray(reference, dtype=float)
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"records are not numeric: {error}") from None
    if reference.ndim != 1 or reference.shape != record.shape:
        raise ValueError(f"records of shapes {reference.shape} and {record.shape} do not pair")
    if reference.size < 8:
        raise ValueError(f"records of {reference.size} samples are too short to fit")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(record))):
        raise ValueError("records hold NaN or inf")

    basis = np.column_stack([record, np.gradient(record)])
    weights = np.linalg.lstsq(basis, reference, rcond=None)[0]
    return float(np.sqrt(np.mean((reference - basis @ weights) ** 2)))
