#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py    controller through the stock OpenROAD flow to routing
# ----------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "logfoldsar_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "logfoldsar_ctrl"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
NUM_CORES = 2

# The flow takes about 3 minutes on two cores.  The time-out only guards
# against a hung tool.
HANG_GUARD_S = 3600

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the
# cells' pitches, and global routing a lighter layer adjustment.
TRACK_PITCH_UM = (0.48, 0.42)
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
LAYER_ADJUSTMENT = 0.3


# ----------------------------------------------------------------------
# Run-time copies of platform files
# ----------------------------------------------------------------------

def track_copy(platform, folder):
    text = (platform / "make_tracks.tcl").read_text()
    for layer in TRACK_LAYERS:
        pattern = re.compile(rf"^(make_tracks {layer} .*-x_pitch )\S+(.*-y_pitch )\S+", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{TRACK_PITCH_UM[0]}\g<2>{TRACK_PITCH_UM[1]}", text)
        if count != 1:
            raise flow.FlowError(f"make_tracks.tcl of {PLATFORM} has {count} lines for {layer}")
    path = folder / "make_tracks.tcl"
    path.write_text(text)
    return path


def fastroute_copy(platform, folder):
    text = (platform / "fastroute.tcl").read_text()
    text, count = re.subn(r"^(set_global_routing_layer_adjustment \S+) \S+",
                          rf"\g<1> {LAYER_ADJUSTMENT}", text, flags=re.MULTILINE)
    if count != 1:
        raise flow.FlowError(f"fastroute.tcl of {PLATFORM} has {count} layer adjustments")
    path = folder / "fastroute.tcl"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------

def run(command, log, folder, env=None):
    try:
        with open(log, "w") as out:
            result = subprocess.run([str(part) for part in command], cwd=folder, env=env,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise flow.FlowError(f"{command[0]} hung for {HANG_GUARD_S} s (log {log})") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise flow.FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")


def read(path):
    if not path.is_file():
        raise flow.FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise flow.FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise flow.FlowError(f"missing tool: {tool}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / stale, ignore_errors=True)

    platform = Path(flow_home) / "platforms" / PLATFORM
    libraries = {"SLOW_LIB_FILES": platform / "lib" / SLOW_LIB,
                 "FAST_LIB_FILES": platform / "lib" / FAST_LIB}

    # Synthesis to routing
    make = ["make", "-f", Path(flow_home) / "Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={NUM_CORES}",
            f"MAKE_TRACKS={track_copy(platform, folder)}",
            f"FASTROUTE_TCL={fastroute_copy(platform, folder)}"]
    make += [f"{key}={path}" for key, path in libraries.items()]
    run(make + ["route"], folder / "flow.log", folder)

    # Extraction and timing at both corners
    results = folder / "results" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    env = dict(os.environ, ROUTED_ODB=str(results / "5_route.odb"), FLOW_SDC=str(SDC),
               RCX_RULES=str(platform / "rcx_patterns.rules"),
               **{key: str(path) for key, path in libraries.items()})
    run(["openroad", "-no_init", "-exit", TIMING], folder / "timing.log", folder, env)

    timing = flow.summary(read(folder / "timing.log"))
    violations = flow.route_violations(read(logs / "5_2_route.json"), read(logs / "5_2_route.log"))

    print(f"# worst setup at the {timing['setup_corner']} corner, worst hold at the "
          f"{timing['hold_corner']} corner; CMP_READY to {timing['ready_endpoint']} "
          f"at the slow corner")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {timing['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {timing['hold_slack_ns']:.3f}")
    print(f"ready_to_dac_ns = {timing['ready_to_dac_ns']:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow: {used.ru_utime + used.ru_stime:.0f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
