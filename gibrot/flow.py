"""Decoder through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
NICKNAME = "gibrot_decoder"
PLATFORM = "ihp-sg13g2"
CORES = "1"
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def drc_count(report):
    """Violations in a detailed router's DRC report."""
    return len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))


def tagged(text, names):
    """Values of lines 'name value', each name exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one line '{name} VALUE', found {len(found)}")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} is {found[0]}")
        values[name] = value
    return values


def worst(values):
    """Least slack over the corners."""
    values = list(values)
    if not values:
        raise ValueError("no corner was timed")
    return min(values)


def run(command, log, env):
    """Run a tool into its log, and stop the bench if it fails."""
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if status != 0:
        with open(log) as handle:
            sys.stdout.write("".join(handle.readlines()[-30:]))
        raise SystemExit(f"flow: {command[0]} stopped with status {status}, see {log}")
    with open(log) as handle:
        return handle.read()


def main():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} is missing")
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise SystemExit("flow: FLOW_HOME does not hold the stock flow's Makefile")

    # Start from an empty work folder, so that no result is stale
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "flow"))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    results = os.path.join(work, "results", PLATFORM, NICKNAME, "base")
    reports = os.path.join(work, "reports", PLATFORM, NICKNAME, "base")

    # abc hangs when TMPDIR is long and TERM unset
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=CORES)

    print(f"flow: running the stock flow in {work}", flush=True)
    started = time.time()
    before = os.times()
    run(["make", "-f", makefile, f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={work}", "finish"],
        os.path.join(work, "make.log"), env)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"flow: the stock flow took {cpu:.0f} s of CPU and {time.time() - started:.0f} s of wall time", flush=True)

    env |= {"FINAL_ODB": os.path.join(results, "6_final.odb"),
            "FINAL_SPEF": os.path.join(results, "6_final.spef"),
            "DECODER_SDC": os.path.join(FLOW, "constraint.sdc")}
    for name in ("FINAL_ODB", "FINAL_SPEF"):
        if not os.path.isfile(env[name]):
            raise SystemExit(f"flow: {env[name]} is missing")

    # Routing and antenna violations and unrouted nets
    print("flow: checking the routed design", flush=True)
    drc_report = os.path.join(reports, "5_route_drc.rpt")
    if not os.path.isfile(drc_report):
        raise SystemExit(f"flow: {drc_report} is missing")
    with open(drc_report) as handle:
        drc = drc_count(handle.read())
    checks = tagged(run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "checks.tcl")],
                        os.path.join(work, "checks.log"), env), ["antenna_nets", "unrouted_nets"])
    print(f"flow: {drc} routing violations, {checks['antenna_nets']:.0f} antenna violations, "
          f"{checks['unrouted_nets']:.0f} unrouted nets", flush=True)

    # Slack at each corner alone, derated by 5%
    slacks = {}
    for corner, lib in CORNER_LIBS.items():
        print(f"flow: timing at the {corner} corner", flush=True)
        corner_env = dict(env, CORNER_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib", lib))
        slacks[corner] = tagged(run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "timing.tcl")],
                                    os.path.join(work, f"timing_{corner}.log"), corner_env),
                                ["setup_slack", "hold_slack"])
        print(f"flow: {corner} corner setup slack {slacks[corner]['setup_slack']:.3f} ns, "
              f"hold slack {slacks[corner]['hold_slack']:.3f} ns", flush=True)

    print(f"route_violations = {drc + checks['antenna_nets'] + checks['unrouted_nets']:.0f}")
    print(f"setup_slack_ns = {worst(slack['setup_slack'] for slack in slacks.values()):.3f}")
    print(f"hold_slack_ns = {worst(slack['hold_slack'] for slack in slacks.values()):.3f}")


if __name__ == "__main__":
    main()
