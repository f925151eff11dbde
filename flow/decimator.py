import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from measure.orfs import annotation_gaps, route_violations, worst_slacks
from measure.readers import printed_values

ROOT = Path(__file__).resolve().parent.parent
SETUP = ROOT / "flow" / "decimator"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
PERIOD_NS = 7812.5


def run(command, log, env=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run([str(word) for word in command], stdout=out, stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
    if done.returncode:
        raise MeasureError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return log.read_text()


def main(folder):
    work = folder / "orfs"
    cores = len(os.sched_getaffinity(0))
    run(["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={SETUP / 'config.mk'}", f"WORK_HOME={work}",
         f"FLOW_HOME={FLOW_HOME}", f"NUM_CORES={cores}", "finish"], folder / "flow.log")
    report(work, folder)


def report(work, folder):
    logs = work / "logs" / "ihp-sg13g2" / "sinc3_decimator" / "base"
    results = work / "results" / "ihp-sg13g2" / "sinc3_decimator" / "base"
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise MeasureError(f"{route_log}: missing")
    print(f"route_violations = {route_violations(route_log.read_text())}")

    # TIMING
    # each corner in a session of its own, on the extracted final layout
    slacks = {}
    for corner, library in CORNERS.items():
        env = dict(os.environ, DECIMATOR_LIBERTY=str(LIBRARY / library), DECIMATOR_ODB=str(results / "6_final.odb"),
                   DECIMATOR_SDC=str(SETUP / "constraint.sdc"), DECIMATOR_SPEF=str(results / "6_final.spef"))
        text = run(["openroad", "-no_init", "-exit", SETUP / "timing.tcl"], folder / f"timing_{corner}.log", env)
        gaps = annotation_gaps(text)
        if gaps:
            raise MeasureError(f"{corner}: no parasitics on {', '.join(gaps[:5])} ({len(gaps)} drivers)")
        slacks[corner] = printed_values(text, ("setup_slack_ns", "hold_slack_ns"))
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    setup, hold = worst_slacks(slacks, PERIOD_NS)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator_flow")))
    except MeasureError as error:
        sys.exit(f"decimator_flow: {error}")
