#!/usr/bin/env python3
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

DESIGN = Path("ihp-sg13g2/rx_logic/base")
FIGURES = (
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "derate_pct",
    "route_violations",
    "antenna_violations",
    "cell_count",
    "core_area_um2",
    "die_area_um2",
)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the ORFS Makefile")
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    run = base.resolve() / "orfs"

    # FRESH RUN FOLDER
    if run.exists():
        shutil.rmtree(run)
    rtl = run / "rtl"
    rtl.mkdir(parents=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no rtl/*.sv")
    for source in sources:
        shutil.copy2(source, rtl)

    # FLOW
    cores = min(4, len(os.sched_getaffinity(0)))
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores), GARVO_RTL=str(rtl))
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={run}",
    ]
    print(f"flow: {len(sources)} sources, {cores} cores, in {run}", file=sys.stderr)
    start = time.monotonic()
    with open(run / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=run, env=env, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        tail = (run / "flow.log").read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow failed (make exit {result.returncode}), log in {run / 'flow.log'}")
    if not (run / "results" / DESIGN / "6_final.gds").is_file():
        fail("the flow wrote no 6_final.gds")

    # FIGURES
    try:
        figures = reports.gather(run / "reports" / DESIGN, run / "logs" / DESIGN)
    except reports.ReportError as error:
        fail(str(error))
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
