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
        trimmed_sigma_mv=2.5, aperture_ps=14.0, sampler_noise_mv_rms=0.6,
        cmos_jitter_ps_rms=0.5, clk_d_to_db_range_ps=[494.0, 511.0], clk_e_to_eb_ps=502.0,
        clk_e_to_eb_range_ps=[497.0, 513.0])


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
    ("sampler_noise_mv_rms", None),
    ("sampler_noise_mv_rms", -0.1),
    ("cmos_jitter_ps_rms", float("nan")),
    ("clk_e_to_eb_ps", None),
    ("clk_d_to_db_range_ps", None),
    ("clk_d_to_db_range_ps", [494.0]),
    ("clk_d_to_db_range_ps", [511.0, 494.0]),
    ("clk_d_to_db_range_ps", [501.0, 511.0]),
    ("clk_e_to_eb_range_ps", [497.0, float("nan")]),
    ("clk_e_to_eb_range_ps", [497.0, 501.0]),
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


def whole():
    return dict(vars(good()), corner="tt", vdd=1.2, temp=27.0, amp_delay_s=1e-10,
                pi_inl_deg=0.0, sampler_sigma_mv=10.0)


def test_file_without_the_aperture_is_refused(tmp_path):
    fields = whole()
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


@pytest.mark.parametrize("name", ["sampler_noise_mv_rms", "cmos_jitter_ps_rms",
                                  "clk_d_to_db_range_ps", "clk_e_to_eb_ps",
                                  "clk_e_to_eb_range_ps"])
def test_file_without_a_budget_field_is_refused(tmp_path, name):
    fields = whole()
    path = tmp_path / "params.json"
    path.write_text(json.dumps(fields))
    corner.check(params.CornerParams.from_json(path))
    del fields[name]
    path.write_text(json.dumps(fields))
    with pytest.raises(params.ParamsError, match=name):
        params.CornerParams.from_json(path)


@pytest.mark.parametrize("name, value", [
    ("clk_d_to_db_range_ps", [511.0, 494.0]),
    ("clk_e_to_eb_range_ps", [497.0, 501.0]),
    ("clk_e_to_eb_range_ps", "497..513"),
    ("cmos_jitter_ps_rms", -0.5),
    ("sampler_noise_mv_rms", "0.6"),
])
def test_garbled_budget_field_is_refused(tmp_path, name, value):
    fields = whole()
    fields[name] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(fields))
    with pytest.raises(params.ParamsError, match=name):
        params.CornerParams.from_json(path)


# BUDGET

def test_sources_add_in_power():
    corner_params = good()
    corner_params.noise_mv_rms, corner_params.sampler_noise_mv_rms = 3.0, 4.0
    corner_params.rj_ps_rms, corner_params.cmos_jitter_ps_rms = 0.5, 1.2
    assert params.total_noise_mv(corner_params) == pytest.approx(5.0)
    assert params.total_jitter_ps(corner_params) == pytest.approx(1.3)
    corner_params.noise_mv_rms, corner_params.sampler_noise_mv_rms = 4.0, 3.0
    corner_params.rj_ps_rms, corner_params.cmos_jitter_ps_rms = 1.2, 0.5
    assert params.total_noise_mv(corner_params) == pytest.approx(5.0)
    assert params.total_jitter_ps(corner_params) == pytest.approx(1.3)


def test_code_step_jitter_about_each_mean():
    steps = params.code_step_jitter_ps(good())
    assert steps["clk_db"] == pytest.approx((-6.0, 11.0))
    assert steps["clk_eb"] == pytest.approx((-5.0, 11.0))
