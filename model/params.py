import dataclasses
import json
import math
import pathlib

CODES = 64
TRIM_CODES = (0, 31, 32, 63)


class ParamsError(ValueError):
    """A parameter file that is missing, incomplete or garbled."""


@dataclasses.dataclass
class CornerParams:
    corner: str
    vdd: float                      # V
    temp: float                     # C

    # AMPLIFIER
    amp_step: list                  # V/V of the source EMF step, every dt_step
    dt_step: float                  # s
    amp_delay_s: float              # 50% point of amp_step
    amp_curve_in_v: list            # pad differential, rising
    amp_curve_out_v: list           # sampler-input differential

    # INTERPOLATORS
    pi_phase_ps: list               # clk_d edge modulo 1 ns after the I clock, per binary code
    pi_edge_offset_ps: list         # clk_e less clk_d, per binary code
    pi_inl_deg: float
    clk_d_to_db_ps: float
    clk_d_to_db_range_ps: list      # lowest and highest spacing over every cycle of the walk
    clk_e_to_eb_ps: float           # edge walk mean
    clk_e_to_eb_range_ps: list

    # SAMPLERS
    trim_thr_mv: list               # thresholds at raw codes 0, 31, 32, 63
    sampler_sigma_mv: float         # untrimmed offset sigma
    noise_mv_rms: float             # amplifier at the sampler input
    rj_ps_rms: float                # data interpolator and converter preamplifier
    sampler_noise_mv_rms: float     # samplers' own, input-referred
    cmos_jitter_ps_rms: float       # converter's CMOS stages into the sampler clock pins
    # A file written before these were measured lacks them, and the model refuses it.
    trimmed_sigma_mv: float = None  # offset sigma after calibration
    aperture_ps: float = None       # clock crossing to the effective sampling instant

    sources: dict = dataclasses.field(default_factory=dict)
    generated: str = ""             # how a saved file was made, empty when not generated

    def __post_init__(self):
        check(self)

    def to_json(self, path):
        check(self)
        text = json.dumps(dataclasses.asdict(self), indent=1)
        pathlib.Path(path).write_text(text + "\n")

    @classmethod
    def from_json(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ParamsError(f"parameter file not found: {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path}: not JSON: {error}") from error
        if not isinstance(data, dict):
            raise ParamsError(f"{path}: expected an object of fields")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING
                    and field.default_factory is dataclasses.MISSING}
        missing = sorted(required - set(data))
        if missing:
            raise ParamsError(f"{path}: missing fields {missing}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParamsError(f"{path}: unknown fields {unknown}")
        try:
            return cls(**data)
        except ParamsError as error:
            raise ParamsError(f"{path}: {error}") from error


# CHECKS

def number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"{name} is not finite: {value!r}")
    if positive and value <= 0:
        raise ParamsError(f"{name} must be positive: {value!r}")
    return float(value)


def numbers(name, values, length=None, minimum=2):
    if not isinstance(values, (list, tuple)):
        raise ParamsError(f"{name} is not a list: {values!r}")
    if length is not None and len(values) != length:
        raise ParamsError(f"{name} has {len(values)} values, expected {length}")
    if len(values) < minimum:
        raise ParamsError(f"{name} has {len(values)} values, expected at least {minimum}")
    return [number(f"{name}[{index}]", value) for index, value in enumerate(values)]


def check(params):
    if not isinstance(params.corner, str) or not params.corner:
        raise ParamsError(f"corner must be a name: {params.corner!r}")
    params.vdd = number("vdd", params.vdd, positive=True)
    params.temp = number("temp", params.temp)

    params.amp_step = numbers("amp_step", params.amp_step)
    params.dt_step = number("dt_step", params.dt_step, positive=True)
    params.amp_delay_s = number("amp_delay_s", params.amp_delay_s, positive=True)
    params.amp_curve_in_v = numbers("amp_curve_in_v", params.amp_curve_in_v)
    params.amp_curve_out_v = numbers("amp_curve_out_v", params.amp_curve_out_v,
                                     length=len(params.amp_curve_in_v))
    if any(b <= a for a, b in zip(params.amp_curve_in_v, params.amp_curve_in_v[1:])):
        raise ParamsError("amp_curve_in_v must rise strictly")

    params.pi_phase_ps = numbers("pi_phase_ps", params.pi_phase_ps, length=CODES)
    if any(not 0 <= value < 1000 for value in params.pi_phase_ps):
        raise ParamsError("pi_phase_ps must lie in 0..1000 ps")
    params.pi_edge_offset_ps = numbers("pi_edge_offset_ps", params.pi_edge_offset_ps,
                                       length=CODES)
    params.pi_inl_deg = number("pi_inl_deg", params.pi_inl_deg)
    params.clk_d_to_db_ps = number("clk_d_to_db_ps", params.clk_d_to_db_ps, positive=True)
    params.clk_e_to_eb_ps = number("clk_e_to_eb_ps", params.clk_e_to_eb_ps, positive=True)

    for name, mean in (("clk_d_to_db_range_ps", params.clk_d_to_db_ps),
                       ("clk_e_to_eb_range_ps", params.clk_e_to_eb_ps)):
        low, high = numbers(name, getattr(params, name), length=2)
        if not low <= mean <= high:
            raise ParamsError(f"{name} {low:.2f}..{high:.2f} ps does not hold its mean {mean:.2f} ps")
        setattr(params, name, [low, high])

    params.trim_thr_mv = numbers("trim_thr_mv", params.trim_thr_mv, length=len(TRIM_CODES))
    params.sampler_sigma_mv = number("sampler_sigma_mv", params.sampler_sigma_mv)
    params.noise_mv_rms = number("noise_mv_rms", params.noise_mv_rms)
    params.rj_ps_rms = number("rj_ps_rms", params.rj_ps_rms)
    params.sampler_noise_mv_rms = number("sampler_noise_mv_rms", params.sampler_noise_mv_rms)
    params.cmos_jitter_ps_rms = number("cmos_jitter_ps_rms", params.cmos_jitter_ps_rms)
    for name in ("sampler_sigma_mv", "noise_mv_rms", "rj_ps_rms", "sampler_noise_mv_rms",
                 "cmos_jitter_ps_rms"):
        if getattr(params, name) < 0:
            raise ParamsError(f"{name} must not be negative")
    if params.trimmed_sigma_mv is not None:
        params.trimmed_sigma_mv = number("trimmed_sigma_mv", params.trimmed_sigma_mv,
                                         positive=True)
    if params.aperture_ps is not None:
        params.aperture_ps = number("aperture_ps", params.aperture_ps)

    if not isinstance(params.sources, dict) or not all(
            isinstance(key, str) and isinstance(value, str)
            for key, value in params.sources.items()):
        raise ParamsError("sources must map field names to text")
    if not isinstance(params.generated, str):
        raise ParamsError("generated must be text")


# BUDGET

def total_noise_mv(params):
    """Random noise at the sampler input, amplifier and samplers in power (mV rms)."""
    return math.hypot(params.noise_mv_rms, params.sampler_noise_mv_rms)


def total_jitter_ps(params):
    """Random jitter of the sampling clocks, preamplifier and CMOS stages in power (ps rms)."""
    return math.hypot(params.rj_ps_rms, params.cmos_jitter_ps_rms)


def code_step_jitter_ps(params):
    """Ends of the code-step jitter of clk_db and clk_eb about their mean spacing (ps).

    Each is (lowest less mean, highest less mean) of the spacing over every cycle of its walk.
    """
    return {"clk_db": (params.clk_d_to_db_range_ps[0] - params.clk_d_to_db_ps,
                       params.clk_d_to_db_range_ps[1] - params.clk_d_to_db_ps),
            "clk_eb": (params.clk_e_to_eb_range_ps[0] - params.clk_e_to_eb_ps,
                       params.clk_e_to_eb_range_ps[1] - params.clk_e_to_eb_ps)}
