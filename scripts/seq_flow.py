#!/usr/bin/env python3
# ==============================================================================
# seq_flow.py  Sequencer through the stock flow, routed timing
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
CONFIG     = ROOT / "flow" / "sram_seq" / "config.mk"
SDC        = ROOT / "flow" / "sram_seq" / "constraint.sdc"
STA_SCRIPT = ROOT / "scripts" / "seq_sta.tcl"
WORK       = ROOT / "build" / "seq_flow"
CORES      = 2

PLATFORM = "ihp-sg13g2"
DESIGN   = "sram_seq"

# Setup at the slow corner with maximum RC, hold at the fast corner with
# minimum RC, each timed in a session of its own.
CORNERS = {
    "setup": ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib", "ihp-sg13g2.max.magic.rules"),
    "hold":  ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib", "ihp-sg13g2.min.magic.rules"),
}

STA_SECTIONS = ["corner", "design", "parasitics", "check_setup", "worst", "paths", "end"]


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def parse_number(word, path, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{path}: {what} '{word}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {word}, so nothing was timed")
    return value


def split_sections(text, path):
    """Cut an STA report into its marked sections, which must all be there in order."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"== (\w+)", line.strip())
        if match:
            current = match.group(1)
            if current in sections:
                raise ReportError(f"{path}: section {current} twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            raise ReportError(f"{path}: text ahead of the first section: {line.strip()}")
    if list(sections) != STA_SECTIONS:
        raise ReportError(f"{path}: sections {list(sections)}, expected {STA_SECTIONS}")
    return sections


def parse_worst_slack(lines, path_delay, path):
    """Worst slack of every path group, from OpenSTA's report_worst_slack."""
    values = []
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise ReportError(f"{path}: unexpected line in worst slack: {line.strip()}")
        if match.group(1) != path_delay:
            raise ReportError(f"{path}: worst slack {match.group(1)}, expected {path_delay}")
        values.append(parse_number(match.group(2), path, "worst slack"))
    if not values:
        raise ReportError(f"{path}: no worst slack")
    return min(values)


def worst_path_slack(lines, path):
    """Least slack of the reported paths. A MET slack must not be negative, nor a VIOLATED one positive."""
    worst = None
    for line in lines:
        match = re.fullmatch(r"\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            continue
        value = parse_number(match.group(1), path, "path slack")
        if (match.group(2) == "MET" and value < 0) or (match.group(2) == "VIOLATED" and value > 0):
            raise ReportError(f"{path}: slack {match.group(1)} marked {match.group(2)}")
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise ReportError(f"{path}: no timed path")
    return worst


def read_sta_report(path, check):
    path_delay = {"setup": "max", "hold": "min"}[check]
    sections = split_sections(read_text(path), path)

    fields = {}
    for line in sections["corner"]:
        name, _, value = line.strip().partition(" ")
        fields[name] = value.strip()
    if fields.get("check") != check:
        raise ReportError(f"{path}: report is for check {fields.get('check')}, expected {check}")

    design = {}
    for line in sections["design"]:
        if line.strip():
            name, _, word = line.strip().partition(" ")
            design[name] = parse_number(word, path, name)
    if set(design) != {"cell_count", "area_um2"} or design["cell_count"] < 1:
        raise ReportError(f"{path}: design section is {design}")

    annotation = [line.strip() for line in sections["parasitics"] if line.strip()]
    if annotation != ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."]:
        raise ReportError(f"{path}: nets without parasitics: {annotation}")

    # Any line from check_setup means an unclocked or unconstrained point,
    # which would leave the worst slack optimistic.
    setup_lines = [line.strip() for line in sections["check_setup"] if line.strip()]
    if setup_lines:
        raise ReportError(f"{path}: check_setup: {' | '.join(setup_lines)}")

    # The paths listed lead each group, so their least slack must be the
    # worst slack itself.
    slack = parse_worst_slack(sections["worst"], path_delay, path)
    listed = worst_path_slack(sections["paths"], path)
    if abs(listed - slack) > 1e-4:
        raise ReportError(f"{path}: worst slack {slack} but the worst path listed has {listed}")

    return {
        "slack_ns":   slack,
        "cell_count": int(design["cell_count"]),
        "area_um2":   design["area_um2"],
    }


def read_drc_report(path):
    """Count the violations in a detailed-route DRC report. An empty file is a clean route."""
    count = 0
    open_entry = False
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_entry:
                raise ReportError(f"{path}: violation {count} has no bbox")
            count += 1
            open_entry = True
        elif line[0].isspace() and open_entry:
            if re.match(r"\s*bbox = \(.*\) on Layer \S+", line):
                open_entry = False
        else:
            raise ReportError(f"{path}: unexpected line: {line.strip()}")
    if open_entry:
        raise ReportError(f"{path}: violation {count} has no bbox")
    return count


def read_route_log(path):
    """Violation count of the last detailed-route iteration, from the router's log."""
    text = read_text(path)
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.M)
    if not counts or "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError(f"{path}: no completed detailed route")
    word = counts[-1]
    if not word.isdigit():
        raise ReportError(f"{path}: violation count '{word}' is not a number")
    return int(word)


def route_violations(report_path, log_path):
    in_report = read_drc_report(report_path)
    in_log = read_route_log(log_path)
    if in_report != in_log:
        raise ReportError(f"{report_path} lists {in_report} violations but {log_path} "
                          f"ends with {in_log}")
    return in_report


# ------------------------------------------------------------------------------
# Flow and timing runs
# ------------------------------------------------------------------------------

def tool_env():
    env = dict(os.environ)
    # A parallel make above would otherwise pass its job server to the flow.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    return env


def run_logged(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def run_flow(flow_home, work):
    for folder in ("logs", "objects", "reports", "results", "sta"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(flow_home),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    run_logged(command, work / "flow.log", tool_env())


def run_sta(check, odb, pdk_root, sta_dir):
    corner, liberty, rules = CORNERS[check]
    env = tool_env()
    env.update({
        "SEQ_ODB":    str(odb),
        "SEQ_SDC":    str(SDC),
        "SEQ_LIB":    str(pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / liberty),
        "SEQ_RULES":  str(pdk_root / "ihp-sg13g2/libs.tech/librelane/openrcx" / rules),
        "SEQ_CHECK":  check,
        "SEQ_SPEF":   str(sta_dir / f"{DESIGN}_{corner}.spef"),
        "SEQ_REPORT": str(sta_dir / f"{check}_{corner}.rpt"),
    })
    report = Path(env["SEQ_REPORT"])
    report.unlink(missing_ok=True)
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
               str(STA_SCRIPT)]
    run_logged(command, sta_dir / f"{check}_{corner}.log", env)
    return read_sta_report(report, check)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run sram_seq through the stock flow and time it.")
    parser.add_argument("--skip-flow", action="store_true",
                        help="time the results of the last flow run")
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    tag = Path(PLATFORM) / DESIGN / "base"

    try:
        if not (flow_home / "Makefile").is_file():
            raise ReportError(f"{flow_home}: no flow Makefile")
        if not args.skip_flow:
            run_flow(flow_home, WORK)

        odb = WORK / "results" / tag / "6_final.odb"
        if not odb.is_file():
            raise ReportError(f"{odb}: missing")
        sta_dir = WORK / "sta"
        sta_dir.mkdir(parents=True, exist_ok=True)
        setup = run_sta("setup", odb, pdk_root, sta_dir)
        hold = run_sta("hold", odb, pdk_root, sta_dir)
        violations = route_violations(WORK / "reports" / tag / "5_route_drc.rpt",
                                      WORK / "logs" / tag / "5_2_route.log")
    except (ReportError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    if setup["cell_count"] != hold["cell_count"] or setup["area_um2"] != hold["area_um2"]:
        print("seq_flow: the two timing runs read different layouts", file=sys.stderr)
        return 1

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        for report in sorted(sta_dir.glob("*.rpt")):
            shutil.copy(report, signoff_dir)

    print(f"seq_flow: {setup['cell_count']} cells, reports in {WORK.relative_to(ROOT)}")
    print(f"setup_slack_ns = {setup['slack_ns']:.4f}")
    print(f"hold_slack_ns = {hold['slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {setup['area_um2']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
