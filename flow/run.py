import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "sequencer" / "base"
LOGS = WORK / "logs" / "sky130hd" / "sequencer" / "base"
THREADS = 2


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed, see {log}:\n" + "\n".join(tail))


def flow_make(*targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", *targets]
    run(command, log, env={**os.environ, "PROJECT_ROOT": str(ROOT)})


def flow_variable(name):
    log = WORK / f"print-{name}.log"
    flow_make(f"print-{name}", log=log)
    for line in log.read_text().splitlines():
        if line.startswith(f"{name}: "):
            value = line.split(": ", 1)[1].split()
            if len(value) != 1 or not pathlib.Path(value[0]).is_file():
                raise FlowError(f"{name} should name one Liberty file: {value}")
            return value[0]
    raise FlowError(f"the flow did not print {name}")


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


# ROUTE VIOLATIONS
# Detailed-routing DRC errors and antenna violations, from the flow's own metrics. The report
# adds slew and capacitance violations of the routed layout.
def route_violations():
    route = json.loads(need(LOGS / "5_2_route.json").read_text())
    drc = route.get("detailedroute__route__drc_errors")
    antenna = route.get("detailedroute__antenna__violating__nets")
    if not isinstance(drc, int) or not isinstance(antenna, int):
        raise FlowError(f"route metrics unreadable: drc {drc!r}, antenna {antenna!r}")
    return drc + antenna


# ACTIVITY
# The routed netlist runs in Icarus with the kit's functional cell models.
def record_activity():
    cell_models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    binary = WORK / "activity.vvp"
    sources = [ROOT / "flow" / "activity_tb.sv", need(RESULTS / "6_final.v"),
               need(cell_models / "primitives.v"), need(cell_models / "sky130_fd_sc_hd.v")]
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "activity_tb", "-o", str(binary),
         *map(str, sources)], WORK / "activity_compile.log")
    run(["vvp", "-n", str(binary)], WORK / "activity.log", cwd=WORK)
    log = (WORK / "activity.log").read_text()
    match = re.search(r"^netlist check: (\d+) code errors, (\d+) unknown outputs, (\d+) codes$", log, re.M)
    if not match:
        raise FlowError("the activity run printed no netlist check")
    errors, unknown, codes = map(int, match.groups())
    if errors or unknown or codes == 0:
        raise FlowError(f"routed netlist: {errors} code errors and {unknown} unknown outputs in {codes} codes")
    return need(WORK / "activity.vcd")


# TIMING AND POWER
def report(libraries, activity):
    log = WORK / "report.log"
    env = {**os.environ, "FLOW_RESULTS": str(RESULTS), "ACTIVITY_VCD": str(activity),
           "SLOW_LIB": libraries["slow"], "FAST_LIB": libraries["fast"], "TYPICAL_LIB": libraries["typical"]}
    for name in ["6_final.odb", "6_final.sdc", "6_final.spef"]:
        need(RESULTS / name)
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(ROOT / "flow" / "report.tcl")],
        log, env=env)
    text = log.read_text()

    figures = {}
    for name, value in re.findall(r"^figure (\S+) (\S+)$", text, re.M):
        if name in figures:
            raise FlowError(f"figure {name} printed twice")
        figures[name] = value
    setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not setup or setup.group(1).strip():
        raise FlowError(f"check_setup found unconstrained or unclocked paths (see {log})")

    wanted = ["electrical_violations", "slow_max_slack", "slow_min_slack", "fast_max_slack", "fast_min_slack",
              "slow_clk_to_out", "fast_clk_to_out", "slow_word_spread", "fast_word_spread"]
    numbers = {}
    for name in wanted:
        try:
            numbers[name] = float(figures[name])
        except (KeyError, ValueError):
            raise FlowError(f"report.tcl gave no number for {name} (see {log})") from None

    # Every pin must take its activity from the record, not from defaults.
    annotated = re.search(r"^vcd\s+(\d+)$", text, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)$", text, re.M)
    if not annotated or not unannotated or int(annotated.group(1)) == 0 or int(unannotated.group(1)) != 0:
        raise FlowError(f"activity not annotated on every pin (see {log})")

    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} power totals in {log}")
    try:
        power_w = float(totals[0][3])
    except ValueError:
        raise FlowError(f"power total unreadable: {totals[0]}") from None
    return numbers, power_w


def main():
    start = time.monotonic()
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    flow_make("finish", log=WORK / "flow.log")
    libraries = {"slow": flow_variable("SLOW_LIB_FILES"), "fast": flow_variable("FAST_LIB_FILES"),
                 "typical": flow_variable("LIB_FILES")}
    violations = route_violations()
    activity = record_activity()
    numbers, power_w = report(libraries, activity)

    print(f"flow and report took {(time.monotonic() - start) / 60:.1f} minutes")
    print(f"worst setup slack {numbers['slow_max_slack']:.3f} ns at slow, worst hold slack {numbers['fast_min_slack']:.3f} ns at fast")
    print(f"phase-state word spread {numbers['slow_word_spread']:.3f} ns at slow, {numbers['fast_word_spread']:.3f} ns at fast")
    print(f"route_violations = {violations + int(numbers['electrical_violations'])}")
    print(f"slack_slow_ns = {min(numbers['slow_max_slack'], numbers['slow_min_slack']):.3f}")
    print(f"slack_fast_ns = {min(numbers['fast_max_slack'], numbers['fast_min_slack']):.3f}")
    print(f"clk_to_out_slow_ns = {numbers['slow_clk_to_out']:.3f}")
    print(f"clk_to_out_fast_ns = {numbers['fast_clk_to_out']:.3f}")
    print(f"logic_power_uw = {power_w * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
