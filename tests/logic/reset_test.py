#!/usr/bin/env python3
"""Reset test of rx_logic in Icarus.

Usage: reset_test.py FOLDER

Compiles tests/logic/reset_tb.sv with the RTL into FOLDER, runs it and prints
"unknown_outputs = N", the count of output bits seen as X or Z from the first clock after
reset release. Exits 0 when N is 0, 1 when it is not, and 2 without that line when the
compile or the run fails or the line is missing.
"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ("rx_logic", "demux2", "cdr_filter", "offset_cal", "prbs", "regs")
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"


def parse_unknown_outputs(text):
    """N from the single "unknown_outputs = N" line of the simulation log."""
    values = re.findall(r"^unknown_outputs = (\d+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(values)}")
    if "$finish called" not in text:
        raise ValueError("the simulation did not reach $finish")
    return int(values[0])


def run(folder, rtl=ROOT / "rtl"):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [TESTBENCH] + [pathlib.Path(rtl) / f"{name}.sv" for name in RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing sources: {', '.join(missing)}")
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)]
                              + [str(path) for path in sources],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=folder)
    log = simulated.stdout + simulated.stderr
    (folder / "reset.log").write_text(log)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited {simulated.returncode}:\n{log}")
    return parse_unknown_outputs(log)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        unknown = run(argv[1])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 2
    print(f"unknown_outputs = {unknown}")
    return 0 if unknown == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
