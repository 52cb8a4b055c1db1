import importlib.util
import pathlib
import shutil

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("reset_test", HERE / "reset_test.py")
reset_test = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset_test)

FINISH = "reset_tb.sv:129: $finish called at 18549000 (1ps)\n"


def test_parse_reads_the_count():
    assert reset_test.parse_unknown_outputs("samples = 9\nunknown_outputs = 3\n" + FINISH) == 3
    assert reset_test.parse_unknown_outputs("unknown_outputs = 0\n" + FINISH) == 0


@pytest.mark.parametrize("text", [
    "samples = 9\n" + FINISH,
    "unknown_outputs = 0\nunknown_outputs = 0\n" + FINISH,
    "unknown_outputs = x\n" + FINISH,
    "unknown_outputs = -1\n" + FINISH,
    "unknown_outputs = 0\n",
    "",
])
def test_parse_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(ValueError):
        reset_test.parse_unknown_outputs(text)


def test_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reset_test.run(tmp_path / "run", rtl=tmp_path / "empty")


def test_clean_rtl_has_no_unknown_output(tmp_path):
    assert reset_test.run(tmp_path / "run") == 0


def test_code_register_without_reset_is_caught(tmp_path):
    # The six code bits stay unknown until the first falling edge after the internal release.
    rtl = tmp_path / "rtl"
    shutil.copytree(reset_test.ROOT / "rtl", rtl)
    filter_path = rtl / "cdr_filter.sv"
    text = filter_path.read_text()
    assert "      code_gray <= '0;\n" in text
    filter_path.write_text(text.replace("      code_gray <= '0;\n", "", 1))
    assert reset_test.run(tmp_path / "run", rtl=rtl) == 6
