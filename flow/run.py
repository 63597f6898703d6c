"""The search logic through the stock OpenROAD flow, with the bench's figures read from the finished block."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STAGE = "ihp-sg13g2/sar/base"


class FlowError(Exception):
    pass


def run_logged(command, log, cwd, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, see {log}:\n" + "\n".join(tail))


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {path}: {error}")


def metric(metrics, key, source, kind=float):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    try:
        value = kind(metrics[key])
    except (TypeError, ValueError):
        raise FlowError(f"{source}: {key} is {metrics[key]!r}")
    if not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value}")
    return value


def route_violations(path):
    """Violations left after the last pass of detailed routing, from the step's metrics."""
    metrics = read_json(path)
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metric(metrics, "detailedroute__route__drc_errors", path, int)


def sta_figures(text, source):
    """Worst setup slack, worst hold slack (ns) and total power (W) from the log of slack.tcl."""
    found = {}
    for name, pattern in (("setup", r"^worst slack max (\S+)$"),
                          ("hold", r"^worst slack min (\S+)$"),
                          ("power", r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$")):
        values = re.findall(pattern, text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{source}: expected one {name} line, found {len(values)}")
        found[name] = values[0]
    return tuple(metric(found, name, source) for name in ("setup", "hold", "power"))


def check_clean(checks, report, source):
    """check_setup writes nothing when every endpoint is constrained, and every driver must carry parasitics."""
    if checks.strip():
        raise FlowError(f"check_setup at {source} reports:\n{checks}")
    unannotated = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers\.$", report, re.MULTILINE)
    if len(unannotated) != 2:
        raise FlowError(f"{source}: the parasitic annotation report is missing or garbled")
    if any(int(count) for count in unannotated):
        raise FlowError(f"{source}: drivers without parasitics ({', '.join(unannotated)})")


def corner_figures(run, corner, env):
    """Setup and hold slack and power at one corner, one Liberty loaded, from our own OpenSTA run."""
    report = run / f"slack_{corner}.rpt"
    checks = run / f"checks_{corner}.txt"
    log = run / f"slack_{corner}.log"
    corner_env = dict(env,
                      LIBERTY=str(Path(env["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib" / CORNERS[corner]),
                      RESULTS=str(run / "results" / STAGE),
                      CHECKS=str(checks),
                      REPORT=str(report))
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "slack.tcl")], log, run, corner_env)
    for path in (checks, report):
        if not path.exists():
            raise FlowError(f"{path} was not written")
    check_clean(checks.read_text(errors="replace"), report.read_text(errors="replace"), corner)
    return sta_figures(log.read_text(errors="replace"), log)


def main():
    if len(sys.argv) > 1:
        run = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise FlowError("give the run folder, or set SIGNOFF_DIR")
    run = run.resolve()
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # fresh run folder
    # make would reuse a previous run's results, so our own folders in it are cleared.
    run.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "tmp"):
        shutil.rmtree(run / folder, ignore_errors=True)
    # Yosys's ABC pass hangs on its pipe when TERM is unset or dumb and TMPDIR is a long path,
    # as the run folder's is, so the tools' scratch files go to a short folder of their own.
    scratch = Path(tempfile.mkdtemp(prefix="sarflow", dir="/tmp"))
    env = dict(os.environ, TMPDIR=str(scratch), XDG_RUNTIME_DIR=str(scratch))
    try:
        return flow(run, env)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def flow(run, env):
    """The stock flow on the logic in run, then its figures printed."""
    # stock flow
    start = time.monotonic()
    make = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={run}", "finish"]
    run_logged(make, run / "flow.log", run, env)

    # routing and DRC violations after detailed routing
    violations = route_violations(run / "logs" / STAGE / "5_2_route.json")
    if not (run / "results" / STAGE / "6_final.gds").exists():
        raise FlowError("the flow finished without 6_final.gds")

    # slack at each corner
    figures = {corner: corner_figures(run, corner, env) for corner in CORNERS}
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # summary for the documentation
    report_json = run / "logs" / STAGE / "6_report.json"
    final = read_json(report_json)
    lines = [f"route_violations {violations}"]
    for corner, (setup, hold, power) in figures.items():
        lines.append(f"setup_slack_ns {corner} {setup:.4f}")
        lines.append(f"hold_slack_ns {corner} {hold:.4f}")
        lines.append(f"power_w {corner} {power:.4g}")
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                "finish__design__instance__utilization", "finish__design__instance__count__class:fill_cell",
                "finish__design__die__area", "finish__design__core__area"):
        lines.append(f"{key} {metric(final, key, report_json)}")
    lines.append(f"wall_s {wall:.0f}")
    lines.append(f"cpu_s {cpu:.0f}")
    (run / "summary.txt").write_text("\n".join(lines) + "\n")
    print(f"flow: {run}, wall {wall:.0f} s, cpu {cpu:.0f} s", file=sys.stderr)

    # figures
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _, _ in figures.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold, _ in figures.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
