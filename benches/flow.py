#!/usr/bin/env python3
"""trim_sar through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "sky130hd"
DESIGN = "trim_sar"
VARIANT = "base"
CORES = 2
CORNERS = ("slow", "fast")
TIMEOUT = 3600
PICTURE_PIXELS = 600


class FlowError(RuntimeError):
    """A flow step that failed or a report that can't be read."""


def read_figure(text, name):
    """The one number printed as 'name = X' in a tool's log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"'{name} = ' was printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"'{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"'{name} = {found[0]}' is not finite, so nothing was timed or counted")
    return value


def count_route_violations(text):
    """Violations in the detailed router's DRC report; an empty report holds none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0:
        raise FlowError("the routing DRC report holds text but no 'violation type:' entry")
    return count


def worst_slack(setup, hold):
    return min(setup, hold)


def constraint_gaps(text):
    """Warnings of check_setup, such as unconstrained endpoints or ports without delays."""
    return [line for line in text.splitlines() if line.startswith("Warning: There are")]


def corner_liberty(config, corner):
    """The Liberty file that the flow's config.mk gives a corner, as a path under $PDK_ROOT."""
    found = re.findall(rf"^export {corner.upper()}_LIB_FILES = \$\(LIBERTY\)/(\S+\.lib)\s*$", config, re.M)
    if len(found) != 1:
        raise FlowError(f"config.mk names {len(found)} Liberty files for the {corner} corner, not one")
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib", found[0])
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def openroad(script, log, settings):
    """Run an OpenROAD script on one thread with settings in its environment, and return its log."""
    done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)], capture_output=True,
                          text=True, timeout=TIMEOUT, env=os.environ | {key: str(value) for key, value in settings.items()})
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or re.search(r"^\[ERROR|^Error", output, re.M):
        raise FlowError(f"openroad {script.name} failed, see {log}")
    return output


def run_flow(work, log):
    """The stock flow from synthesis to the final report, with its step names as progress."""
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"]
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        process.wait(timeout=TIMEOUT)
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit {process.returncode}, see {log}")


def check_environment():
    for name in ("FLOW_HOME", "PDK_ROOT", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set; run this bench through signoff")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")


def main():
    check_environment()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # synthesis to routed and filled block
    print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)
    start = time.monotonic()
    run_flow(work, folder / "flow.log")
    minutes = (time.monotonic() - start) / 60
    print(f"flow: finished in {minutes:.1f} min", flush=True)

    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    final, spef, drc = results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt"
    for path in (final, spef, drc):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # routing and antenna violations, cells and area
    route = count_route_violations(drc.read_text())
    check = openroad(FLOW / "check.tcl", folder / "check.log",
                     {"FLOW_ODB": final, "FLOW_ANTENNA_REPORT": folder / "antenna.rpt"})
    antenna = int(read_figure(check, "antenna_nets"))
    print(f"flow: {route} routing violations, {antenna} nets with antenna violations", flush=True)

    # each corner on its own, derated, with the routed parasitics
    slack = {}
    config = (FLOW / "config.mk").read_text()
    for corner in CORNERS:
        timing = openroad(FLOW / "timing.tcl", folder / f"timing_{corner}.log",
                          {"FLOW_LIBERTY": corner_liberty(config, corner), "FLOW_ODB": final,
                           "FLOW_SDC": FLOW / "constraint.sdc", "FLOW_SPEF": spef})
        gaps = constraint_gaps(timing)
        if gaps:
            raise FlowError(f"the constraints leave gaps at the {corner} corner: {'; '.join(gaps)}")
        setup, hold = read_figure(timing, "setup_slack_ns"), read_figure(timing, "hold_slack_ns")
        print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
        slack[corner] = (setup, hold)

    print(f"route_violations = {route + antenna}")
    for corner, (setup, hold) in slack.items():
        print(f"slack_{corner}_ns = {worst_slack(setup, hold):.4f}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cells = {read_figure(check, 'cells'):.0f}")
    print(f"cell_area_um2 = {read_figure(check, 'cell_area_um2'):.2f}")
    print(f"die_width_um = {read_figure(check, 'die_width_um'):.2f}")
    print(f"die_height_um = {read_figure(check, 'die_height_um'):.2f}")
    print(f"flow_minutes = {minutes:.2f}")


def picture(folder, png):
    """Draw the routed block's GDS from a flow run folder into a small PNG; needs KLayout's Python module."""
    import klayout.db
    import klayout.lay

    gds = Path(folder) / "orfs" / "results" / PLATFORM / DESIGN / VARIANT / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"{gds} is missing; run the flow first")
    view = klayout.lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(Path(os.environ["FLOW_HOME"], "platforms", PLATFORM, f"{PLATFORM}.lyp")))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(png), PICTURE_PIXELS, PICTURE_PIXELS)
    print(f"flow: {png} from {gds}, {Path(png).stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "--picture":
            picture(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 1:
            main()
        else:
            raise SystemExit("usage: flow.py, or flow.py --picture RUN_FOLDER PNG")
    except (FlowError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"flow: {error}") from None
