"""wrdata reader and uniform resampler on small tables in tests/cases."""

import os

import numpy as np
import pytest

from garvo.waveform import WaveformError, read_wrdata, resample

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_good_table():
    wave = read_wrdata(case("waveform_good.txt"), ["V(outp)", "v(outn)", "i(vdd)"])
    assert list(wave) == ["time", "v(outp)", "v(outn)", "i(vdd)"]
    assert np.allclose(wave["time"], [0, 1e-10, 2e-10, 2e-10, 4e-10], rtol=0, atol=1e-20)
    assert np.allclose(wave["v(outp)"], [0.6, 0.625, 0.625, 0.575, 0.575])
    assert wave["i(vdd)"][2] == pytest.approx(-0.012)


@pytest.mark.parametrize("name", ["waveform_empty.txt", "waveform_garbled.txt",
                                  "waveform_short_row.txt", "waveform_nonmonotonic.txt",
                                  "waveform_header_only.txt", "waveform_no_header.txt",
                                  "waveform_absent.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveformError):
        read_wrdata(case(name))


def test_missing_vector_fails():
    with pytest.raises(WaveformError, match="v\\(outx\\)"):
        read_wrdata(case("waveform_good.txt"), ["v(outp)", "v(outx)"])


def test_resample_linear_and_step():
    wave = read_wrdata(case("waveform_good.txt"))
    grid, values = resample(wave["time"], wave["v(outp)"], 50e-12)
    assert np.allclose(grid, np.arange(9) * 50e-12, rtol=0, atol=1e-22)

    # the repeated point at 200 ps is a step: the later value wins there
    assert np.allclose(values, [0.6, 0.6125, 0.625, 0.625, 0.575, 0.575, 0.575, 0.575, 0.575])


def test_resample_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    grid, values = resample(time, 2 * time, 0.25, start=0.5, stop=2.5)
    assert np.allclose(grid, np.arange(0.5, 2.51, 0.25))
    assert np.allclose(values, 2 * grid)


@pytest.mark.parametrize("start, stop, step", [(-1.0, 2.0, 0.5), (0.0, 4.0, 0.5),
                                               (2.0, 1.0, 0.5), (0.0, 2.0, 0.0)])
def test_resample_outside_data_fails(start, stop, step):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        resample(time, time, step, start=start, stop=stop)


def test_resample_non_monotonic_fails():
    with pytest.raises(ValueError):
        resample(np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.5)
