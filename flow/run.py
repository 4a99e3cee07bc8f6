#!/usr/bin/env python3
"""The control logic from RTL to a routed layout through the kit's stock OpenROAD flow, and its figures."""

import argparse
import os
import resource
import shutil
import signal
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from flow import reports  # noqa: E402

LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# The flow repairs slow and fast. The hot views are timed as well, because the kit's slow cells
# are slower cold and its fast cells hold less margin cold, and that could turn with a layout.
LIBS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
RESULTS = "results/sky130hd/sopquint_logic/base"
REPORTS = "reports/sky130hd/sopquint_logic/base"

# Stages of a whole run and the CPU seconds that the longer ones took on one core, for the
# progress line. Pin access alone takes about 220 s in each routing stage.
STAGES = 16
STAGE_SECONDS = {"5_1_grt": 240, "5_2_route": 650}
OTHER_STAGE_SECONDS = 8


class FlowError(Exception):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tool_environment(work, cores):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.path.isdir(os.environ.get(name, "")):
            raise FlowError(f"{name} must name a folder (now '{os.environ.get(name, '')}')")
    # yosys-abc hangs on a long TMPDIR
    return {**os.environ, "TMPDIR": "/tmp", "NUM_CORES": str(cores), "WORK_HOME": work}


def run_flow(work, env, minutes):
    """make -f $FLOW_HOME/Makefile in work, with a progress line for every stage."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    command = ["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={os.path.join(HERE, 'config.mk')}"]
    start = time.time()
    stage = 0
    expected_left = sum(STAGE_SECONDS.values()) + OTHER_STAGE_SECONDS * (STAGES - len(STAGE_SECONDS))
    with open(os.path.join(work, "flow.log"), "w") as log:
        process = subprocess.Popen(command, cwd=work, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") and ", stage " in line:
                stage += 1
                name = line.split(", stage ")[1].strip()
                expected_left -= STAGE_SECONDS.get(name, OTHER_STAGE_SECONDS)
                cores = int(env["NUM_CORES"])
                print(f"flow: stage {stage} of {STAGES}, {name}, {time.time() - start:.0f} s,"
                      f" about {max(expected_left, 0) / cores:.0f} s left after it",
                      file=sys.stderr, flush=True)
            if time.time() - start > 60 * minutes:
                os.killpg(process.pid, signal.SIGTERM)
                raise FlowError(f"the flow took over {minutes} minutes")
        code = process.wait()
    if code != 0:
        raise FlowError(f"the flow failed (exit {code}), see {work}/flow.log")
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(work, RESULTS, name)):
            raise FlowError(f"the flow left no {name}")


def run_check(work, env, check, corner=None):
    """flow/check.tcl in openroad; returns the path of its log."""
    folder = os.path.join(work, "check")
    os.makedirs(folder, exist_ok=True)
    label = corner or check
    log_path = os.path.join(folder, f"{label}.log")
    check_env = {**env, "FLOW_RESULTS": os.path.join(work, RESULTS), "CHECK": check,
                 "CHECK_REPORT": os.path.join(folder, "drc.rpt"),
                 "CHECK_SDC": os.path.join(HERE, "constraints.sdc")}
    if corner:
        check_env["CHECK_LIB"] = os.path.join(env["PDK_ROOT"], LIB_DIR, LIBS[corner])
    with open(log_path, "w") as log:
        code = subprocess.call(["openroad", "-no_init", "-no_splash", "-exit",
                                os.path.join(HERE, "check.tcl")],
                               cwd=folder, env=check_env, stdout=log, stderr=subprocess.STDOUT,
                               timeout=600)
    if code != 0:
        raise FlowError(f"openroad's {label} check failed (exit {code}), see {log_path}")
    return log_path


def figures(work, env):
    layout_log = run_check(work, env, "layout")
    layout = reports.layout(layout_log, os.path.join(work, "check", "drc.rpt"),
                            os.path.join(work, REPORTS, "5_route_drc.rpt"))
    corners = {corner: reports.timing(run_check(work, env, "timing", corner)) for corner in LIBS}
    return reports.combine(layout, corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or
                        os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--cores", type=int, default=min(os.cpu_count() or 1, 2))
    parser.add_argument("--minutes", type=float, default=40)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the checks of the last flow run in --work again")
    args = parser.parse_args(argv)

    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    start = time.time()
    try:
        env = tool_environment(work, max(1, min(args.cores, 2)))
        if not args.reports_only:
            run_flow(work, env, args.minutes)
        found = figures(work, env)
    except (FlowError, reports.ReportError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_cpu_s = {children_cpu():.1f}")
    print(f"flow_wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
