import numpy as np

from model import eye
from model.corner import check
from model.params import code_step_jitter_ps, total_jitter_ps, total_noise_mv

UI = eye.UI
CLOCK_PERIOD = 1e-9
I_CROSSING = 50e-12         # bench I clock's first rising crossing, as in the lane's decks
TRIM_CODES = (0, 31, 32, 63)
SAMPLERS = ("d0", "d1", "e0", "e1")


def gray_to_binary(gray):
    value = gray
    shift = gray >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def trim_threshold_mv(params, code):
    return float(np.interp(code, TRIM_CODES, params.trim_thr_mv))


class Slice:
    def __init__(self, params, seed, offsets_mv=(0, 0, 0, 0), ppm=0.0, sj_uipp=0.0, sj_hz=1e6,
                 start_phase_ui=0.0, path=None, far_end_on=True, random_sampler=None):
        check(params)
        if random_sampler is not None and random_sampler not in SAMPLERS:
            raise ValueError(f"no sampler {random_sampler!r}, expected one of {SAMPLERS}")
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.offsets_mv = dict(zip(SAMPLERS, (float(v) for v in offsets_mv)))
        self.far_end_on = far_end_on
        self.random_sampler = random_sampler
        self.coin = np.random.default_rng([seed, 1]) if random_sampler else None
        self.ppm = ppm
        self.sj_uipp = sj_uipp
        self.sj_hz = sj_hz
        self.delay_ui = start_phase_ui
        self.flips = 0

        # PATH
        self.pulse, self.curve_in, self.curve_out = path or eye.path_from_params(params)
        self.per_ui = int(round(UI / eye.DT))
        self.taps = np.arange(len(self.pulse) // self.per_ui + 1)[None, :]
        self.tap_index = self.taps * self.per_ui
        self.padded = np.concatenate([self.pulse, np.zeros(2 * self.per_ui)])
        self.symbols = 2.0 * eye.prbs7(127) - 1.0
        self.origin_ui = eye.phase_origin(self.pulse, self.per_ui) / self.per_ui

        # CLOCKS
        self.phase_ps = np.asarray(params.pi_phase_ps, dtype=float)
        self.edge_ps = np.asarray(params.pi_edge_offset_ps, dtype=float)
        self.noise_v = total_noise_mv(params) * 1e-3
        self.rj_s = total_jitter_ps(params) * 1e-12
        self.aperture_s = params.aperture_ps * 1e-12

        # CODE-STEP JITTER
        # Each clk_db and clk_eb sample lands at the lowest or the highest spacing of its
        # walk, at even odds (dual-Dirac), from a stream of its own so the noise draws stay.
        ends = code_step_jitter_ps(params)
        zero = (0.0, 0.0)
        per_clock = [zero, zero, ends["clk_db"], ends["clk_eb"]] * 4
        self.step_low = np.array([low for low, _ in per_clock]) * 1e-12
        self.step_high = np.array([high for _, high in per_clock]) * 1e-12
        self.step_draw = np.random.default_rng([seed, 2])

        # clk_d, clk_e, clk_db, clk_eb of the four bench periods, against clk_d of the first.
        # clk_db and clk_eb sit at the mean spacing of their walks.
        spacing = params.clk_d_to_db_ps * 1e-12
        edge_spacing = params.clk_e_to_eb_ps * 1e-12
        period = np.arange(4)[None, :, None] * CLOCK_PERIOD
        edge = self.edge_ps[:, None, None] * 1e-12
        self.offsets = (period + np.concatenate(
            [0 * edge, edge, 0 * edge + spacing, edge + edge_spacing], axis=2)).reshape(64, 16)
        self.thresholds = {}

        self.half_words = 0
        self.code = None
        self.clock_ps = 0.0         # clk_d phase, unwrapped across the code's wrap

    # FAR END
    def phase_step(self, ui):
        self.delay_ui += ui

    def flip_next(self, count):
        self.flips += int(count)

    def far_end_ui(self, time):
        """Far-end bit position at the receiver: bit k starts where it equals k."""
        jitter = 0.5 * self.sj_uipp * np.sin(2 * np.pi * self.sj_hz * time)
        return time * (1 + self.ppm * 1e-6) / UI - self.delay_ui - jitter

    def received(self, time):
        """Sampler-input voltage at each time, no noise (pulse taken at the nearest ps)."""
        position = self.far_end_ui(time)
        bit = np.floor(position).astype(int)
        index = np.rint((position - bit) * self.per_ui).astype(int)[:, None] + self.tap_index
        symbols = self.symbols[(bit[:, None] - self.taps) % len(self.symbols)]
        return np.interp(np.einsum("ij,ij->i", self.padded[index], symbols),
                         self.curve_in, self.curve_out)

    # CLOCKS
    def select(self, code_gray):
        code = gray_to_binary(int(code_gray)) % 64
        if self.code is None:
            self.clock_ps = self.phase_ps[code]
        else:
            step = self.phase_ps[code] - self.phase_ps[self.code]
            self.clock_ps += (step + 500.0) % 1000.0 - 500.0
        self.code = code

    def sample_times(self):
        """Instants at which the samplers on clk_d, clk_e, clk_db, clk_eb decide, in each
        bench period of this clk250 period: their clock edges and the aperture delay."""
        start = (I_CROSSING + 4 * self.half_words * CLOCK_PERIOD + self.clock_ps * 1e-12
                 + self.aperture_s)
        return start + self.offsets[self.code]

    def limits(self, trims):
        key = tuple(trims[name] for name in SAMPLERS) if isinstance(trims, dict) else tuple(trims)
        if key not in self.thresholds:
            level = {name: self.offsets_mv[name] + trim_threshold_mv(self.params, code)
                     for name, code in zip(SAMPLERS, key)}
            self.thresholds[key] = np.array([level[name] for name in ("d0", "e0", "d1", "e1")] * 4) * 1e-3
        return self.thresholds[key]

    @property
    def data_phases_ui(self):
        """Eye phase of each data sample of the last half-word, without random jitter."""
        data_times = self.last_times.reshape(4, 4)[:, [0, 2]].ravel()
        return (self.far_end_ui(data_times) - self.origin_ui) % 1.0

    # ONE CLK250 PERIOD
    def half_word(self, code_gray, trims, cal=False):
        self.select(code_gray)
        limit = self.limits(trims)
        times = self.last_times = self.sample_times()
        jittered = times + self.rng.normal(0.0, self.rj_s, 16) if self.rj_s > 0 else times
        if np.any(self.step_low) or np.any(self.step_high):
            jittered = jittered + np.where(self.step_draw.random(16) < 0.5, self.step_low,
                                           self.step_high)
        self.last_jittered = jittered
        # A silent far end leaves the samplers their own offsets and the noise, as in calibration
        signal = self.received(jittered) if self.far_end_on and not cal else np.zeros(16)
        noise = self.rng.normal(0.0, self.noise_v, 16) if self.noise_v > 0 else 0.0
        decision = (signal + noise > limit).astype(int).reshape(4, 4)
        if self.random_sampler:
            column = ("d0", "e0", "d1", "e1").index(self.random_sampler)
            decision[:, column] = self.coin.integers(0, 2, 4)
        self.half_words += 1

        data = decision[:, [0, 2]].ravel().tolist()
        edges = decision[:, [1, 3]].ravel().tolist()
        for index in range(8):
            if self.flips == 0:
                break
            data[index] ^= 1
            self.flips -= 1
        return data, edges
