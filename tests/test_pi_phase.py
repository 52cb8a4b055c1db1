import numpy as np
import pytest

from garvo import pi_phase
from garvo.waveform import WaveformError

PERIOD = 1e-9
EDGE = 40e-12
SUPPLY = 1.2


def ideal(count=65):
    return pi_phase.IDEAL_STEP_DEG * np.arange(count)


def clock_points(rises, falls, low, high):
    """Breakpoints of a clock with linear edges of EDGE centred on the given crossings."""
    events = sorted([(t, low, high) for t in rises] + [(t, high, low) for t in falls])
    times = [0.0]
    values = [events[0][1]]
    for edge_time, start, stop in events:
        times += [edge_time - EDGE / 2, edge_time + EDGE / 2]
        values += [start, stop]
    return np.array(times), np.array(values)


def write_table(path, signals, stop):
    grid = np.unique(np.concatenate([times for times, _ in signals.values()] + [[0.0, stop]]))
    columns = [np.interp(grid, times, values) for times, values in signals.values()]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(signals) + "\n")
        for row in zip(grid, *columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def bench_table(path, phases_deg, duty=0.5, ckb_delay=0.0, first=4e-9, window=4e-9, skip=1e-9):
    """A table as the deck writes it: code k holds from first + k * window."""
    stop = first + window * len(phases_deg) + 2e-9
    cycles = np.arange(int(stop / PERIOD) + 1)
    reference = 0.05e-9 + cycles * PERIOD
    rises = []
    for code, phase in enumerate(phases_deg):
        start = first + code * window
        for time in reference:
            edge = time + phase / 360.0 * PERIOD
            if start <= edge < start + window:
                rises.append(edge)
    rises = np.array(rises)
    # a code change can put two edges a few picoseconds apart, which no clock does
    rises = rises[np.concatenate(([True], np.diff(rises) > PERIOD / 2))]
    falls = rises + duty * PERIOD
    signals = {
        "v(clk_i)": clock_points(reference, reference + PERIOD / 2, SUPPLY - 0.4, SUPPLY),
        "v(ck)": clock_points(rises, falls, 0.0, SUPPLY),
        "v(ckb)": clock_points(falls + ckb_delay, rises + ckb_delay, 0.0, SUPPLY),
    }
    write_table(path, signals, stop)
    return ["--first-ns", str(first * 1e9), "--window-ns", str(window * 1e9),
            "--codes", str(len(phases_deg)), "--skip-ns", str(skip * 1e9)]


def figures(output):
    result = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


# EDGES

def test_crossing_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert pi_phase.crossings(time, values, 0.25) == pytest.approx([0.25])
    assert pi_phase.crossings(time, values, 0.25, rising=False) == pytest.approx([2.75])


def test_transition_times_of_a_ramp():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0, 60.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.5, 0.0])
    assert pi_phase.transition_times(time, values, 0.2, 0.8) == pytest.approx([6.0])
    assert pi_phase.transition_times(time, values, 0.8, 0.2) == pytest.approx([18.0])


def test_transition_times_skip_a_runt():
    time = np.arange(8.0)
    values = np.array([0.0, 0.5, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert pi_phase.transition_times(time, values, 0.2, 0.8) == pytest.approx([0.6])


def test_edge_phase_after_reference():
    reference = np.array([0.0, 1.0, 2.0]) * PERIOD
    edges = np.array([0.25, 1.5, 2.9]) * PERIOD
    assert pi_phase.edge_phases(edges, reference, PERIOD) == pytest.approx([90.0, 180.0, 324.0])


def test_edge_before_reference_fails():
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.edge_phases([0.5e-9], [1e-9], PERIOD)


# STEPS AND INL

def test_planted_deviation():
    phases = ideal()
    phases[20] += 3.0
    unwrapped = pi_phase.unwrap_deg(phases % 360.0)
    assert pi_phase.inl_deg(unwrapped[:64]) == pytest.approx(1.5, abs=0.01)
    assert pi_phase.min_step_deg(unwrapped) == pytest.approx(2.625, abs=0.01)
    assert pi_phase.max_step_deg(unwrapped) == pytest.approx(8.625, abs=0.01)
    assert unwrapped[-1] - unwrapped[0] == pytest.approx(360.0)


def test_ideal_walk():
    unwrapped = pi_phase.unwrap_deg(ideal() % 360.0)
    assert pi_phase.inl_deg(unwrapped[:64]) == pytest.approx(0.0, abs=1e-9)
    assert pi_phase.min_step_deg(unwrapped) == pytest.approx(5.625, abs=1e-9)


def test_non_monotonic():
    phases = ideal()
    phases[33:] -= 6.625
    phases[-1] = 360.0
    unwrapped = pi_phase.unwrap_deg(phases % 360.0)
    assert pi_phase.min_step_deg(unwrapped) == pytest.approx(-1.0, abs=0.01)
    assert pi_phase.max_step_deg(unwrapped) == pytest.approx(12.25, abs=0.01)


def test_reversed_walk_is_negative():
    unwrapped = pi_phase.unwrap_deg(-ideal() % 360.0)
    assert pi_phase.min_step_deg(unwrapped) == pytest.approx(-5.625, abs=1e-9)


@pytest.mark.parametrize("first, second", [(2.0, -4.0), (-4.0, 2.0)])
def test_inl_takes_the_worst_side(first, second):
    phases = ideal(64)
    phases[10] += first
    phases[40] += second
    assert pi_phase.inl_deg(phases) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_min_step_takes_the_smallest(first, second):
    steps = np.full(64, (360.0 - first - second) / 62.0)
    steps[5] = first
    steps[50] = second
    unwrapped = np.concatenate(([0.0], np.cumsum(steps)))
    assert pi_phase.min_step_deg(unwrapped) == pytest.approx(1.0, abs=1e-9)


# DUTY CYCLE AND SKEW

def test_duty_cycle():
    rises = np.array([0.0, 1.0, 2.0]) * PERIOD
    falls = np.array([0.48, 1.48]) * PERIOD
    assert pi_phase.duty_cycles(rises, falls) == pytest.approx([0.48, 0.48])


def test_duty_cycle_with_a_runt_fails():
    rises = np.array([0.0, 1.0]) * PERIOD
    falls = np.array([0.2, 0.5]) * PERIOD
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.duty_cycles(rises, falls)


@pytest.mark.parametrize("offset", [7e-12, -7e-12])
def test_nearest_offset_keeps_its_sign(offset):
    edges = np.array([1.0, 2.0, 3.0]) * PERIOD
    assert pi_phase.nearest_offsets(edges, edges + offset) == pytest.approx([offset] * 3)


@pytest.mark.parametrize("late", [3e-12, -3e-12])
def test_cycle_steps(late):
    rises = np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD
    rises[2] += late
    expected = np.array([0.0, late, -late]) / PERIOD * 360.0
    assert pi_phase.cycle_steps_deg(rises, PERIOD) == pytest.approx(expected, abs=1e-9)


def test_edges_per_window_counts_a_runt():
    rises = np.array([0.5, 1.5, 1.7, 2.5, 3.5]) * PERIOD
    counts = pi_phase.edges_per_window(rises, np.array([0.0, 2.0]) * PERIOD, 2 * PERIOD)
    assert list(counts) == [3, 2]


# WHOLE POST STEP

def test_main_on_a_bench_table(tmp_path, monkeypatch, capsys):
    phases = ideal() + 100.0
    phases[20] += 3.0
    arguments = bench_table(tmp_path / "pi_edges.txt", phases % 360.0, duty=0.49, ckb_delay=5e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_phase.main(arguments) == 0
    result = figures(capsys.readouterr().out)
    assert result["min_step_deg"] == pytest.approx(2.625, abs=0.01)
    assert result["inl_deg"] == pytest.approx(1.5, abs=0.01)
    assert result["turn_deg"] == pytest.approx(360.0, abs=0.01)
    assert result["edges_per_window_min"] == 3
    assert result["edges_per_window_max"] == 4
    assert result["max_cycle_step_deg"] == pytest.approx(8.625, abs=0.01)
    assert result["delay_code0_ps"] == pytest.approx(100.0 / 360.0 * 1000.0, abs=0.05)
    assert result["duty_pct"] == pytest.approx(49.0, abs=0.01)
    assert result["duty_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["skew_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["ck_rise_ps"] == pytest.approx(0.6 * EDGE * 1e12, abs=0.05)
    assert result["ckb_fall_ps"] == pytest.approx(0.6 * EDGE * 1e12, abs=0.05)
    assert result["phase_code20_deg"] == pytest.approx(100.0 + 20 * 5.625 + 3.0, abs=0.01)

    table = np.loadtxt(tmp_path / "pi_phase.csv", delimiter=",", skiprows=1)
    assert table.shape == (64, 2)
    assert table[20, 1] == pytest.approx(215.5, abs=0.01)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pi_phase.main([])


def test_garbled_table_fails(tmp_path, monkeypatch):
    bench_table(tmp_path / "pi_edges.txt", ideal() % 360.0)
    lines = (tmp_path / "pi_edges.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "pi_edges.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pi_phase.main(["--first-ns", "4", "--window-ns", "4", "--skip-ns", "1"])


def test_table_without_ckb_fails(tmp_path):
    path = tmp_path / "pi_edges.txt"
    path.write_text("time v(clk_i) v(ck)\n0 0.8 0\n1e-9 1.2 1.2\n")
    with pytest.raises(WaveformError):
        pi_phase.main([str(path)])


def test_short_run_fails(tmp_path, monkeypatch):
    arguments = bench_table(tmp_path / "pi_edges.txt", ideal(30) % 360.0)
    arguments[arguments.index("--codes") + 1] = "65"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(arguments)
