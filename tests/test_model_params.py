import json
import pathlib
import types

import numpy as np
import pytest

from model import corner, params
CASES = pathlib.Path(__file__).parent / "cases" / "model"


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        corner.load(tmp_path / "absent.json")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        corner.load(CASES / "params_garbled.json")


def good():
    curve_in = np.linspace(-0.2, 0.2, 41)
    return types.SimpleNamespace(
        amp_step=list(np.linspace(0, 4, 100)), dt_step=5e-12,
        amp_curve_in_v=list(curve_in), amp_curve_out_v=list(0.3 * np.tanh(curve_in / 0.03)),
        pi_phase_ps=list(np.arange(64) * 15.625), pi_edge_offset_ps=[250.0] * 64,
        trim_thr_mv=[-61, -1, 1, 61], clk_d_to_db_ps=500.0, noise_mv_rms=1.0, rj_ps_rms=1.0,
        trimmed_sigma_mv=2.5, aperture_ps=14.0)


@pytest.mark.parametrize("name, value", [
    ("amp_step", [0.0, float("nan")] * 10),
    ("amp_step", list(np.linspace(0, -4, 100))),
    ("amp_curve_out_v", list(-0.3 * np.tanh(np.linspace(-0.2, 0.2, 41) / 0.03))),
    ("amp_curve_in_v", list(np.linspace(0.01, 0.2, 41))),
    ("pi_phase_ps", [0.0] * 63),
    ("trim_thr_mv", [-61, 61]),
    ("noise_mv_rms", -1.0),
    ("aperture_ps", None),
    ("aperture_ps", float("nan")),
    ("aperture_ps", -3.0),
    ("trimmed_sigma_mv", None),
])
def test_unusable_fields_fail(name, value):
    corner.check(good())
    params = good()
    setattr(params, name, value)
    with pytest.raises(ValueError):
        corner.check(params)


def test_inverting_amplifier_is_usable():
    params = good()
    params.amp_step = [-value for value in params.amp_step]
    params.amp_curve_out_v = [-value for value in params.amp_curve_out_v]
    corner.check(params)


def test_file_without_the_aperture_is_refused(tmp_path):
    fields = dict(vars(good()), corner="tt", vdd=1.2, temp=27.0, amp_delay_s=1e-10,
                  pi_inl_deg=0.0, sampler_sigma_mv=10.0)
    del fields["aperture_ps"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(fields))
    loaded = params.CornerParams.from_json(path)
    assert loaded.aperture_ps is None
    with pytest.raises(ValueError, match="aperture_ps"):
        corner.check(loaded)
    fields["aperture_ps"] = 14.0
    path.write_text(json.dumps(fields))
    corner.check(params.CornerParams.from_json(path))
