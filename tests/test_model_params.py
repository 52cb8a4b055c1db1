import json

import pytest

from model.params import CornerParams, ParamsError


def example():
    return CornerParams(
        corner="tt", vdd=1.2, temp=27,
        amp_step=[0.0, 0.5, 2.0, 4.0], dt_step=5e-12, amp_delay_s=120e-12,
        amp_curve_in_v=[-0.1, 0.0, 0.1], amp_curve_out_v=[-0.3, 0.0, 0.3],
        pi_phase_ps=[(15.625 * code + 40) % 1000 for code in range(64)],
        pi_edge_offset_ps=[250.0] * 64, pi_inl_deg=4.3, clk_d_to_db_ps=500.0,
        trim_thr_mv=[-61.0, -1.0, 1.0, 61.0], sampler_sigma_mv=8.0, noise_mv_rms=0.5,
        rj_ps_rms=0.3, sources={"amp_step": "amp_step.sp, tt"}, generated="by hand")


def saved(tmp_path, change):
    data = json.loads(json.dumps(example().__dict__))
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_round_trip(tmp_path):
    path = tmp_path / "params.json"
    original = example()
    original.to_json(path)
    loaded = CornerParams.from_json(path)
    assert loaded == original
    assert loaded.trim_thr_mv[3] == 61.0
    assert loaded.pi_phase_ps[1] == pytest.approx(55.625)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="not found"):
        CornerParams.from_json(tmp_path / "absent.json")


def test_not_json_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(ParamsError, match="not JSON"):
        CornerParams.from_json(path)


def test_missing_field_fails(tmp_path):
    path = saved(tmp_path, lambda data: data.pop("pi_inl_deg"))
    with pytest.raises(ParamsError, match="pi_inl_deg"):
        CornerParams.from_json(path)


def test_unknown_field_fails(tmp_path):
    path = saved(tmp_path, lambda data: data.update(pi_inl=4.3))
    with pytest.raises(ParamsError, match="unknown"):
        CornerParams.from_json(path)


@pytest.mark.parametrize("field, value", [
    ("vdd", "1.2"),
    ("vdd", None),
    ("temp", True),
    ("noise_mv_rms", -0.5),
    ("pi_phase_ps", [100.0] * 63),
    ("pi_phase_ps", [100.0] * 63 + [1000.0]),
    ("pi_edge_offset_ps", [250.0] * 63 + ["x"]),
    ("trim_thr_mv", [-61.0, -1.0, 61.0]),
    ("amp_curve_in_v", [0.1, 0.0, -0.1]),
    ("amp_curve_out_v", [0.0, 0.3]),
    ("amp_step", "0 1 2"),
    ("sources", {"amp_step": 3}),
])
def test_garbled_value_fails(tmp_path, field, value):
    path = saved(tmp_path, lambda data: data.update({field: value}))
    with pytest.raises(ParamsError, match=field):
        CornerParams.from_json(path)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(example().__dict__).replace('"rj_ps_rms": 0.3',
                                                           '"rj_ps_rms": NaN'))
    with pytest.raises(ParamsError, match="rj_ps_rms"):
        CornerParams.from_json(path)
