import numpy as np
import pytest

from garvo import pi_phase
from garvo.waveform import WaveformError

PERIOD = 1e-9
EDGE = 40e-12
SUPPLY = 1.2
WINDOW = 4e-9
FIRST_LOAD = 10e-9


def ideal(count=65):
    return pi_phase.IDEAL_STEP_DEG * np.arange(count)


def gray(value):
    return value ^ (value >> 1)


def clock_points(rises, falls, low, high):
    """Breakpoints of a clock with linear edges of EDGE centred on the given crossings."""
    events = sorted([(t, low, high) for t in rises] + [(t, high, low) for t in falls])
    times = [0.0]
    values = [events[0][1]]
    for edge_time, start, stop in events:
        times += [edge_time - EDGE / 2, edge_time + EDGE / 2]
        values += [start, stop]
    return np.array(times), np.array(values)


def step_points(changes, initial):
    """Breakpoints of a logic pin that takes level (0 or 1) at each (time, level)."""
    times = [0.0]
    values = [SUPPLY * initial]
    level = initial
    for time, new in changes:
        if new != level:
            times += [time, time + 50e-12]
            values += [SUPPLY * level, SUPPLY * new]
            level = new
    return np.array(times), np.array(values)


def write_table(path, signals, stop):
    grid = np.unique(np.concatenate([times for times, _ in signals.values()] + [[0.0, stop]]))
    columns = [np.interp(grid, times, values) for times, values in signals.values()]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(signals) + "\n")
        for row in zip(grid, *columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def bench_table(path, phases_deg, duty=None, delays=None, start_duty=0.5, start_cycles=0,
                loaded=None, clocks=pi_phase.CLOCKS, load="clk125", odd_cycles=None):
    """A table as the deck writes it: code k is loaded at FIRST_LOAD + k * WINDOW.

    duty maps a clock to its duty cycle, delays maps clk_db, clk_e and clk_eb to their rising
    edge after clk_d's. The first start_cycles cycles of clk_d have start_duty, and
    odd_cycles maps a clk_d cycle's index to its own duty cycle.
    """
    duty = {"clk_d": 0.5, "clk_db": 0.5, "clk_e": 0.5, "clk_eb": 0.5, **(duty or {})}
    delays = {"clk_d": 0.0, "clk_db": 500e-12, "clk_e": 250e-12, "clk_eb": 750e-12,
              **(delays or {})}
    codes = len(phases_deg)
    loads = FIRST_LOAD + WINDOW * np.arange(codes)
    stop = loads[-1] + WINDOW + 0.3e-9
    reference = 0.05e-9 + PERIOD * np.arange(int(stop / PERIOD) + 1)

    rises = []
    for time in reference:
        active = int(np.searchsorted(loads, time, side="right")) - 1
        rises.append(time + phases_deg[max(active, 0)] / 360.0 * PERIOD)
    rises = np.array(rises)
    # a phase that wraps past 360 deg puts two edges a few picoseconds apart, which no clock does
    rises = rises[np.concatenate(([True], np.diff(rises) > PERIOD / 2))]
    rises = rises[rises < stop - PERIOD]

    signals = {"v(clk_i)": clock_points(reference, reference + PERIOD / 2, SUPPLY - 0.4, SUPPLY)}
    for name in clocks:
        high = np.full(rises.size, duty[name] * PERIOD)
        if name == "clk_d":
            high[:start_cycles] = start_duty * PERIOD
            for index, value in (odd_cycles or {}).items():
                high[index] = value * PERIOD
        edges = rises + delays[name]
        signals[f"v({name})"] = clock_points(edges, edges + high, 0.0, SUPPLY)
    signals[f"v({load})"] = clock_points(loads, loads + WINDOW / 2, 0.0, SUPPLY)
    words = [gray(code % 64) for code in (loaded if loaded is not None else range(codes))]
    for bit in range(5, -1, -1):
        changes = [(load - WINDOW / 2, (word >> bit) & 1) for load, word in zip(loads, words)]
        signals[f"v(code{bit})"] = step_points(changes, 0)
    write_table(path, signals, stop)
    return ["--codes", str(codes)]


def figures(output):
    result = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        result.setdefault(name, []).append(float(value))
    return {name: values[0] if len(values) == 1 else values for name, values in result.items()}


def run_main(tmp_path, monkeypatch, capsys, phases, extra=(), **table):
    arguments = bench_table(tmp_path / "pi_edges.txt", phases % 360.0, **table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_phase.main(arguments + list(extra)) == 0
    return figures(capsys.readouterr().out)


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


@pytest.mark.parametrize("offset", [7e-12, -7e-12])
def test_spacing_to_the_following_edge(offset):
    edges = np.array([1.0, 2.0, 3.0]) * PERIOD
    later = edges + 0.5 * PERIOD + offset
    assert pi_phase.spacing(edges, later) == pytest.approx([0.5 * PERIOD + offset] * 3)


def test_spacing_ignores_earlier_edges():
    edges = np.array([1.0, 2.0]) * PERIOD
    later = np.array([0.9, 1.25, 1.9, 2.25]) * PERIOD
    assert pi_phase.spacing(edges, later) == pytest.approx([0.25 * PERIOD] * 2)


# CODES

@pytest.mark.parametrize("code", [0, 1, 15, 31, 32, 63])
def test_gray_to_binary(code):
    assert pi_phase.gray_to_binary(gray(code)) == code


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


# DUTY CYCLE AND START-UP

def test_duty_cycle():
    rises = np.array([0.0, 1.0, 2.0]) * PERIOD
    falls = np.array([0.48, 1.48]) * PERIOD
    assert pi_phase.duty_cycles(rises, falls) == pytest.approx([0.48, 0.48])


def test_duty_cycle_with_a_runt_fails():
    rises = np.array([0.0, 1.0]) * PERIOD
    falls = np.array([0.2, 0.5]) * PERIOD
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.duty_cycles(rises, falls)


def test_start_up_after_the_last_bad_cycle():
    rises = np.arange(8.0)
    duty = np.array([30.0, 49.0, 53.0, 50.5, 49.0, 51.0, 50.0, 50.0])
    assert pi_phase.start_up(rises, duty) == 3.0


def test_start_up_with_every_cycle_good():
    assert pi_phase.start_up(np.arange(4.0), np.full(4, 50.5)) == 0.0


def test_start_up_never_settled():
    duty = np.array([50.0, 50.0, 47.0])
    assert pi_phase.start_up(np.arange(3.0), duty) == 2.0


@pytest.mark.parametrize("late", [3e-12, -3e-12])
def test_cycle_steps(late):
    rises = np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD
    rises[2] += late
    expected = np.array([0.0, late, -late]) / PERIOD * 360.0
    assert pi_phase.cycle_steps_deg(rises, PERIOD) == pytest.approx(expected, abs=1e-9)


# WHOLE POST STEP

def test_main_on_a_bench_table(tmp_path, monkeypatch, capsys):
    phases = ideal() + 100.0
    phases[20] += 3.0
    result = run_main(tmp_path, monkeypatch, capsys, phases,
                      duty={"clk_d": 0.495, "clk_eb": 0.508},
                      delays={"clk_db": 505e-12, "clk_e": 246e-12},
                      start_duty=0.4, start_cycles=3)
    assert result["min_step_deg"] == pytest.approx(2.625, abs=0.01)
    assert result["inl_deg"] == pytest.approx(1.5, abs=0.01)
    assert result["turn_deg"] == pytest.approx(360.0, abs=0.01)
    assert result["edges_per_window_min"] == 3
    assert result["edges_per_window_max"] == 4
    assert result["max_cycle_step_deg"] == pytest.approx(8.625, abs=0.01)
    assert result["delay_code0_ps"] == pytest.approx(100.0 / 360.0 * 1000.0, abs=0.05)
    # fourth clk_d cycle, rising 50 ps + 100 deg after the first reference crossing at 50 ps
    assert result["clk_start_ns"] == pytest.approx(3.0 + 100.0 / 360.0, abs=0.001)
    assert result["duty_pct"] == pytest.approx(49.5, abs=0.25)
    # the cycle of the 8.625 deg step is 24 ps long, so clk_d's high time is 48.34% of it
    assert result["duty_error_pct"] == pytest.approx(50.0 - 49.5 / (1.0 + 8.625 / 360.0), abs=0.01)
    assert result["clk_d_to_db_ps"] == pytest.approx([505.0, 505.0], abs=0.05)
    assert result["clk_d_to_e_ps"] == pytest.approx([246.0, 246.0], abs=0.05)
    assert result["clk_d_rise_ps"] == pytest.approx(0.6 * EDGE * 1e12, abs=0.05)
    assert result["clk_eb_fall_ps"] == pytest.approx(0.6 * EDGE * 1e12, abs=0.05)
    assert result["phase_code20_deg"] == pytest.approx(100.0 + 20 * 5.625 + 3.0, abs=0.01)

    table = np.loadtxt(tmp_path / "pi_phase.csv", delimiter=",", skiprows=1)
    assert table.shape == (64, 3)
    assert table[20, 1] == pytest.approx(215.5, abs=0.01)
    assert table[20, 2] == pytest.approx(246.0, abs=0.05)


@pytest.mark.parametrize("worst", ["clk_d", "clk_eb"])
def test_duty_error_takes_the_worst_clock(tmp_path, monkeypatch, capsys, worst):
    other = "clk_eb" if worst == "clk_d" else "clk_d"
    result = run_main(tmp_path, monkeypatch, capsys, np.full(65, 40.0),
                      duty={worst: 0.485, other: 0.51})
    assert result["duty_error_pct"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("delay", [492e-12, 508e-12])
def test_spacing_keeps_its_sign(tmp_path, monkeypatch, capsys, delay):
    result = run_main(tmp_path, monkeypatch, capsys, np.full(65, 40.0),
                      delays={"clk_db": delay, "clk_e": delay - 250e-12})
    assert result["clk_d_to_db_ps"] == pytest.approx([delay * 1e12] * 2, abs=0.05)
    assert result["clk_d_to_e_ps"] == pytest.approx([delay * 1e12 - 250.0] * 2, abs=0.05)


def test_swapped_clocks_read_as_a_wrong_spacing(tmp_path, monkeypatch, capsys):
    result = run_main(tmp_path, monkeypatch, capsys, np.full(65, 40.0),
                      delays={"clk_db": 250e-12, "clk_e": 500e-12})
    assert result["clk_d_to_db_ps"] == pytest.approx([250.0, 250.0], abs=0.05)
    assert result["clk_d_to_e_ps"] == pytest.approx([500.0, 500.0], abs=0.05)


def test_start_up_counts_from_the_first_reference_edge(tmp_path, monkeypatch, capsys):
    result = run_main(tmp_path, monkeypatch, capsys, ideal(), start_duty=0.6, start_cycles=6)
    assert result["clk_start_ns"] == pytest.approx(6.0, abs=0.001)


def test_wrong_code_at_a_load_fails(tmp_path, monkeypatch):
    order = list(range(65))
    order[30], order[31] = order[31], order[30]
    arguments = bench_table(tmp_path / "pi_edges.txt", ideal() % 360.0, loaded=order)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(arguments)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pi_phase.main([])


def test_garbled_table_fails(tmp_path, monkeypatch):
    arguments = bench_table(tmp_path / "pi_edges.txt", ideal() % 360.0)
    lines = (tmp_path / "pi_edges.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "pi_edges.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pi_phase.main(arguments)


def test_table_without_clk_eb_fails(tmp_path):
    path = tmp_path / "pi_edges.txt"
    path.write_text("time v(clk_i) v(clk_d) v(clk_db) v(clk_e) v(clk125)\n0 0.8 0 0 0 0\n"
                    "1e-9 1.2 1.2 1.2 1.2 1.2\n")
    with pytest.raises(WaveformError):
        pi_phase.main([str(path)])


def test_short_run_fails(tmp_path, monkeypatch):
    arguments = bench_table(tmp_path / "pi_edges.txt", ideal(30) % 360.0)
    arguments[arguments.index("--codes") + 1] = "65"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(arguments)


# WALK ON THE DATA PATH ALONE

def test_walk_on_two_clocks(tmp_path, monkeypatch, capsys):
    phases = ideal() + 60.0
    phases[41] -= 4.0
    result = run_main(tmp_path, monkeypatch, capsys, phases, clocks=("clk_d", "clk_db"),
                      load="clk250", delays={"clk_db": 497e-12}, duty={"clk_db": 0.515},
                      extra=["--clocks", "clk_d,clk_db", "--load", "clk250"])
    assert result["inl_deg"] == pytest.approx(2.0, abs=0.01)
    assert result["min_step_deg"] == pytest.approx(1.625, abs=0.01)
    assert result["clk_d_to_db_ps"] == pytest.approx([497.0, 497.0], abs=0.05)
    assert result["duty_error_pct"] == pytest.approx(1.5, abs=0.01)
    assert "clk_d_to_e_ps" not in result
    assert "clk_e_rise_ps" not in result
    table = np.loadtxt(tmp_path / "pi_phase.csv", delimiter=",", skiprows=1)
    assert table.shape == (64, 2)
    assert table[41, 1] == pytest.approx(60.0 + 41 * 5.625 - 4.0, abs=0.01)


def test_walk_reads_the_named_load_clock(tmp_path, monkeypatch):
    arguments = bench_table(tmp_path / "pi_edges.txt", ideal() % 360.0,
                            clocks=("clk_d", "clk_db"), load="clk250")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pi_phase.main(arguments + ["--clocks", "clk_d,clk_db"])


# STEPPING RUN

STEPS = [63, 62, 61, 60]


def step_phases(step_deg):
    return 200.0 + step_deg * np.arange(len(STEPS))


@pytest.mark.parametrize("step_deg", [-5.625, 5.625])
def test_stepping_run(tmp_path, monkeypatch, capsys, step_deg):
    result = run_main(tmp_path, monkeypatch, capsys, step_phases(step_deg), loaded=STEPS,
                      delays={"clk_db": 503e-12, "clk_e": 244e-12},
                      extra=["--sequence", ",".join(map(str, STEPS))])
    assert result["clk_d_to_db_ps"] == pytest.approx([503.0, 503.0], abs=0.05)
    assert result["clk_d_to_e_ps"] == pytest.approx([244.0, 244.0], abs=0.05)
    assert result["max_cycle_step_deg"] == pytest.approx(abs(step_deg), abs=0.01)
    # a step stretches or shortens one cycle, so its duty cycle is 50% of the old period
    assert result["duty_error_pct"] == pytest.approx(
        abs(50.0 - 50.0 / (1.0 + step_deg / 360.0)), abs=0.01)
    assert "inl_deg" not in result
    assert not (tmp_path / "pi_phase.csv").exists()


def test_stepping_run_with_a_wrong_code_fails(tmp_path, monkeypatch):
    arguments = bench_table(tmp_path / "pi_edges.txt", step_phases(-5.625), loaded=[63, 62, 60, 61])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(arguments + ["--sequence", ",".join(map(str, STEPS))])


def test_stepping_run_with_too_few_loads_fails(tmp_path, monkeypatch):
    arguments = bench_table(tmp_path / "pi_edges.txt", step_phases(-5.625)[:3], loaded=STEPS[:3])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(arguments + ["--sequence", ",".join(map(str, STEPS))])


@pytest.mark.parametrize("text", ["63,x,61", "63,64", ""])
def test_garbled_sequence_fails(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        pi_phase.main(["--sequence", text])


def test_unknown_clock_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        pi_phase.main(["--clocks", "clk_d,clk_x"])


# CPU TIME FROM THE LOG

def test_cpu_seconds_from_the_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 700.5\n"
                                      "Total analysis time (seconds) = 612.25\n")
    result = run_main(tmp_path, monkeypatch, capsys, ideal(), extra=["--log", "run.log"])
    assert result["cpu_s"] == pytest.approx(612.2, abs=0.1)


@pytest.mark.parametrize("text", [None, "Total elapsed time (seconds) = 7\n",
                                  "Total analysis time (seconds) = 0\n"])
def test_log_without_analysis_time_fails(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    arguments = bench_table(tmp_path / "pi_edges.txt", ideal() % 360.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(arguments + ["--log", "run.log"])


@pytest.mark.parametrize("cycle, counted", [(5, False), (30, True)])
def test_bad_cycle_after_the_first_load_counts(tmp_path, monkeypatch, capsys, cycle, counted):
    # the first code loads at 10 ns, so cycle 5 is start-up and cycle 30 is in the walk
    result = run_main(tmp_path, monkeypatch, capsys, np.full(65, 40.0),
                      odd_cycles={cycle: 0.475})
    # clk_d rises 40 deg after each reference edge
    assert result["clk_start_ns"] == pytest.approx(cycle + 1.0 + 40.0 / 360.0, abs=0.001)
    assert result["duty_error_pct"] == pytest.approx(2.5 if counted else 0.0, abs=0.01)


# CODE-STEP RUN

RELEASE = 3.0e-9
LOAD_DELAY = 0.3e-9
WALK = "0,0,1-63,0,63-0"


def step_table(path, sequence, extra_step=None, drop_rise=None, extra_rise=None, stop_after=5):
    """A code-step table: clk500 loads on every second clk_d edge, clk125 on every eighth.

    A code moves clk_d by 5.625 deg a code (unwrapped), from the clk_d edge after its load.
    extra_step (load index, degrees) adds a step to every edge after that load, drop_rise
    removes a clk_d edge by index and extra_rise adds one at a time.
    """
    positions = [0]
    for previous, code in zip(sequence, sequence[1:]):
        positions.append(positions[-1] + (code - previous + 32) % 64 - 32)
    reference = 0.05e-9 + PERIOD * np.arange(int(2 * len(sequence) + 3 * stop_after + 12))
    loads, rises, offset, active = [], [], 0.0, 0.0
    for time in reference:
        rise = time + (active + offset) / 360.0 * PERIOD
        rises.append(rise)
        index = len(rises) - 1
        # the first clk500 edge comes before the reset release, as the divider gives it
        if index % 2 == 1 and (rise > RELEASE or not loads):
            loads.append(rise + LOAD_DELAY)
            counted = [load for load in loads if load > RELEASE]
            if counted and len(counted) <= len(sequence):
                active = pi_phase.IDEAL_STEP_DEG * positions[len(counted) - 1]
                if extra_step is not None and len(counted) - 1 == extra_step[0]:
                    offset += extra_step[1]
        if len([load for load in loads if load > RELEASE]) >= len(sequence) + stop_after:
            break
    rises = np.array(rises)
    words = rises[7::8] + LOAD_DELAY
    if drop_rise is not None:
        rises = np.delete(rises, drop_rise)
    if extra_rise is not None:
        rises = np.sort(np.append(rises, extra_rise))
    stop = rises[-1] + 0.6e-9
    loads = np.array(loads)
    counted = loads[loads > RELEASE][:len(sequence)]
    signals = {"v(clk_i)": clock_points(reference, reference + PERIOD / 2, SUPPLY - 0.4, SUPPLY)}
    widths = np.minimum(np.diff(np.append(rises, rises[-1] + PERIOD)) / 2, PERIOD / 2)
    for name, delay in (("clk_d", 0.0), ("clk_db", 503e-12), ("clk_e", 244e-12),
                        ("clk_eb", 750e-12)):
        signals[f"v({name})"] = clock_points(rises + delay, rises + delay + widths, 0.0, SUPPLY)
    signals["v(clk500)"] = clock_points(loads, loads + PERIOD, 0.0, SUPPLY)
    signals["v(clk125)"] = clock_points(words, words + 4 * PERIOD, 0.0, SUPPLY)
    signals["v(rst_n)"] = step_points([(RELEASE - 0.1e-9, 1)], 0)
    for bit in range(5, -1, -1):
        changes = [(load - PERIOD, (gray(code) >> bit) & 1) for load, code in zip(counted, sequence)]
        signals[f"v(code{bit})"] = step_points(changes, 0)
    write_table(path, signals, stop)


def run_steps(tmp_path, monkeypatch, capsys, sequence=WALK, **table):
    codes = pi_phase.code_list(sequence)
    step_table(tmp_path / "code_steps.txt", codes, **table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_phase.main(["code_steps.txt", "--sequence", sequence, "--load", "clk500",
                          "--word", "clk125"]) == 0
    return figures(capsys.readouterr().out)


def test_code_steps_both_ways(tmp_path, monkeypatch, capsys):
    result = run_steps(tmp_path, monkeypatch, capsys)
    assert result["clk_d_max_step_deg"] == pytest.approx(5.625, abs=0.01)
    assert result["clk_e_max_step_deg"] == pytest.approx(5.625, abs=0.01)
    assert result["edges_per_word_min"] == result["edges_per_word_max"] == 8
    assert result["edges_per_load_min"] == result["edges_per_load_max"] == 2
    assert result["phase_span_deg"] == pytest.approx(360.0, abs=0.01)
    assert result["phase_return_deg"] == pytest.approx(0.0, abs=0.01)
    assert result["clk_d_to_db_ps"] == pytest.approx([503.0, 503.0], abs=0.05)
    assert result["clk_d_to_e_ps"] == pytest.approx([244.0, 244.0], abs=0.05)


@pytest.mark.parametrize("load, extra", [(10, 5.625), (100, -8.0)])
def test_code_steps_take_the_largest_step(tmp_path, monkeypatch, capsys, load, extra):
    result = run_steps(tmp_path, monkeypatch, capsys, extra_step=(load, extra))
    # up the walk a step adds to the code's own, down the walk the two have opposite signs
    expected = 5.625 + extra if load < 66 else abs(-5.625 + extra)
    assert result["clk_d_max_step_deg"] == pytest.approx(expected, abs=0.01)
    assert result["phase_return_deg"] == pytest.approx(extra, abs=0.01)


def test_code_steps_count_a_lost_edge(tmp_path, monkeypatch, capsys):
    result = run_steps(tmp_path, monkeypatch, capsys, sequence="0,0,1-8,7-0", drop_rise=20)
    assert result["edges_per_word_min"] == 7
    assert result["edges_per_word_max"] == 8
    assert result["edges_per_load_min"] == 1
    assert result["clk_d_max_step_deg"] == pytest.approx(360.0, abs=6.0)


def test_code_steps_count_an_extra_edge(tmp_path, monkeypatch, capsys):
    result = run_steps(tmp_path, monkeypatch, capsys, sequence="0,0,1-8,7-0",
                       extra_rise=20.5e-9)
    assert result["edges_per_word_max"] == 9
    assert result["edges_per_load_max"] == 3


def test_code_steps_with_a_wrong_code_fail(tmp_path, monkeypatch):
    step_table(tmp_path / "code_steps.txt", pi_phase.code_list("0,0,1-8,6,6-0"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(["code_steps.txt", "--sequence", "0,0,1-8,7-0", "--load", "clk500",
                       "--word", "clk125"])


def test_code_steps_cut_short_fail(tmp_path, monkeypatch):
    step_table(tmp_path / "code_steps.txt", pi_phase.code_list("0,0,1-8,7-0"), stop_after=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(["code_steps.txt", "--sequence", "0,0,1-8,7-0", "--load", "clk500",
                       "--word", "clk125"])


def test_code_steps_without_a_reset_column_fail(tmp_path, monkeypatch):
    step_table(tmp_path / "code_steps.txt", pi_phase.code_list("0,0,1-8,7-0"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        pi_phase.main(["code_steps.txt", "--sequence", "0,0,1-8,7-0", "--load", "clk500",
                       "--word", "clk125", "--reset", "rst"])


def test_code_steps_need_a_sequence(tmp_path, monkeypatch):
    step_table(tmp_path / "code_steps.txt", pi_phase.code_list("0,0,1-8,7-0"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(pi_phase.PhaseError):
        pi_phase.main(["code_steps.txt", "--load", "clk500", "--word", "clk125"])


@pytest.mark.parametrize("text, codes", [("3-1", [3, 2, 1]), ("0,2-4", [0, 2, 3, 4])])
def test_code_ranges(text, codes):
    assert pi_phase.code_list(text) == codes
