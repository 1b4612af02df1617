#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "cal_sar"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class ReportError(ValueError):
    pass


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


def route_violations(log):
    """Detailed-route DRC violations after the last iteration, plus antenna net and pin violations."""
    drc = last_count(log, r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "detailed-route violation count")
    nets = last_count(log, r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna net count")
    pins = last_count(log, r"(?m)^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", "antenna pin count")
    return drc + nets + pins


def drc_markers(lyrdb):
    """Markers in KLayout's report database of the kit's DRC deck."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report is not readable: {error}") from None
    if root.tag != "report-database" or root.findtext("top-cell") != DESIGN:
        raise ReportError("DRC report is not of this design")
    if not root.findall("categories/category") or root.find("items") is None:
        raise ReportError("DRC report has no rules or no item list")
    return len(root.findall("items/item"))


def worst_slack(report):
    """The worse of the setup and hold slack, in ns, from report_worst_slack -max and -min."""
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", report)
        if len(found) != 1 or not re.fullmatch(r"-?\d+(\.\d+)?", found[0]):
            raise ReportError(f"worst {kind} slack is missing, doubled or not a number")
        slack[kind] = float(found[0])
    if not re.search(r"(?m)^clocks 1$", report):
        raise ReportError("the clock is not defined")
    return min(slack.values())


def run(command, log, **options):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options).returncode
    if status != 0:
        print(Path(log).read_text()[-3000:])
        sys.exit(f"{command[0]} failed with status {status}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        sys.exit("FLOW_HOME and PDK_ROOT must be set")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Make runs in FLOW_HOME, and every result goes to WORK_HOME.
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1"]
    run(make, folder / "orfs.log")

    # The stock DRC deck asks for four threads, so a copy of it runs on one.
    deck = work / "sky130hd.lydrc"
    stock = (Path(flow_home) / "platforms/sky130hd/drc/sky130hd.lydrc").read_text()
    if len(re.findall(r"(?m)^threads\(\d+\)$", stock)) != 1:
        sys.exit("the stock DRC deck no longer sets its threads in one line")
    deck.write_text(re.sub(r"(?m)^threads\(\d+\)$", "threads(1)", stock))
    run([*make, f"KLAYOUT_DRC_FILE={deck}", "drc"], folder / "orfs_drc.log")

    results = work / "results/sky130hd" / DESIGN / "base"
    reports = work / "reports/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"
    for needed in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log", reports / "6_drc.lyrdb"):
        if not needed.is_file():
            sys.exit(f"the flow left no {needed.name}")

    try:
        violations = route_violations((logs / "5_2_route.log").read_text())
        violations += drc_markers((reports / "6_drc.lyrdb").read_text())
        slack = {}
        for corner, lib in CORNERS.items():
            report = folder / f"timing_{corner}.log"
            environment = dict(os.environ, TIMING_LIB=f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{lib}",
                               TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                               TIMING_SDC=str(FLOW / "cal_sar.sdc"))
            run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "timing.tcl")], report, env=environment)
            slack[corner] = worst_slack(report.read_text())
    except ReportError as error:
        sys.exit(f"flow report unreadable: {error}")

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")


if __name__ == "__main__":
    main()
