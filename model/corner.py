import math

import numpy as np

CODES = 64


def load(path):
    """CornerParams from a JSON file, checked for what the model uses."""
    from model.params import CornerParams

    params = CornerParams.from_json(path)
    check(params)
    return params


def check(params):
    """Raise ValueError on a field the model cannot use."""
    def finite(name, minimum=1):
        values = np.asarray(getattr(params, name), dtype=float)
        if values.ndim != 1 or values.size < minimum or not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: needs at least {minimum} finite values")
        return values

    step = finite("amp_step", 16)
    if not (math.isfinite(params.dt_step) and params.dt_step > 0):
        raise ValueError("dt_step must be positive")
    if step[-1] == 0:
        raise ValueError("amp_step settles at zero gain")

    curve_in = finite("amp_curve_in_v", 3)
    curve_out = finite("amp_curve_out_v", 3)
    if curve_in.size != curve_out.size or not curve_in.min() < 0 < curve_in.max():
        raise ValueError("amplifier curve must span zero input with equal lengths")
    # The measured curve ripples by a few mV where it limits, so only its ends and its
    # slope at zero input are held to the sense of the step.
    order = np.argsort(curve_in)
    curve_in, curve_out = curve_in[order], curve_out[order]
    slope = np.interp(0.0, curve_in, np.gradient(curve_out, curve_in))
    sense = np.sign(step[-1])
    if np.any(np.diff(curve_in) <= 0) or not (sense * (curve_out[-1] - curve_out[0]) > 0
                                               and sense * slope > 0):
        raise ValueError("amplifier curve must follow its input in the sense of amp_step")

    finite("pi_phase_ps", CODES)
    finite("pi_edge_offset_ps", CODES)
    if len(params.pi_phase_ps) != CODES or len(params.pi_edge_offset_ps) != CODES:
        raise ValueError(f"interpolator tables need {CODES} codes")
    finite("trim_thr_mv", 4)
    if len(params.trim_thr_mv) != 4:
        raise ValueError("trim_thr_mv holds the thresholds at codes 0, 31, 32 and 63")
    for name in ("clk_d_to_db_ps", "clk_e_to_eb_ps", "noise_mv_rms", "rj_ps_rms",
                 "sampler_noise_mv_rms", "cmos_jitter_ps_rms", "trimmed_sigma_mv", "aperture_ps"):
        value = getattr(params, name, None)
        if value is None:
            raise ValueError(f"{name} is missing; model.blocks writes it")
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be finite and not negative")

    # CODE-STEP SPREAD
    for name, mean in (("clk_d_to_db_range_ps", "clk_d_to_db_ps"),
                       ("clk_e_to_eb_range_ps", "clk_e_to_eb_ps")):
        values = getattr(params, name, None)
        if values is None:
            raise ValueError(f"{name} is missing; model.blocks writes it")
        values = np.asarray(values, dtype=float)
        if values.shape != (2,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds the lowest and the highest spacing")
        if not values[0] <= getattr(params, mean) <= values[1]:
            raise ValueError(f"{name} must hold {mean} between its ends")
