import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BASE = "ihp-sg13g2/aalf_divider/base"

# stand-in for the stock flow: a routing log and report with the counts given in the environment
FAKE_MAKE = """#!/bin/sh
while [ $# -gt 0 ]; do
  case $1 in WORK_HOME=*) work=${1#WORK_HOME=} ;; esac
  shift
done
mkdir -p "$work/logs/BASE" "$work/reports/BASE" "$work/results/BASE"
[ -z "${LOGGED:-}" ] || printf '[INFO DRT-0199]   Number of violations = 7.\\n[INFO DRT-0199]   Number of violations = %s.\\n' "$LOGGED" > "$work/logs/BASE/5_2_route.log"
: > "$work/reports/BASE/5_route_drc.rpt"
i=0
while [ "$i" -lt "${LISTED:-0}" ]; do
  echo "violation type: Short" >> "$work/reports/BASE/5_route_drc.rpt"
  i=$((i + 1))
done
exit "${MAKE_STATUS:-0}"
""".replace("BASE", BASE)

# stand-in for openroad: slack lines for the corner, or the area lines
FAKE_OPENROAD = """#!/bin/sh
for script; do :; done
case $script in
  flow/slack.tcl)
    echo "setup_${FLOW_CORNER}_ns = 7809.2517"
    [ -n "${NO_HOLD:-}" ] || echo "hold_${FLOW_CORNER}_ns = 0.2637"
    echo "slack_${FLOW_CORNER}_ns = ${SLACK:-0.2637}" ;;
  flow/area.tcl)
    printf 'die_area_um2 = 8072.06\\ncore_area_um2 = 3048.19\\ncell_area_um2 = 667.70\\ninstances = 35\\n' ;;
esac
"""


def run_flow(tmp_path, **settings):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    for name, text in [("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD)]:
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(PATH=f"{tools}:{os.environ['PATH']}", FLOW_HOME=str(tmp_path / "orfs"),
                       SIGNOFF_DIR=str(tmp_path / "run"), **settings)
    return subprocess.run(["/bin/sh", "flow/run.sh"], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_last_violation_count_of_the_log(tmp_path):
    completed = run_flow(tmp_path, LOGGED="3", LISTED="3")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["route_violations"] == "3"
    assert values["slack_slow_ns"] == values["slack_fast_ns"] == "0.2637"
    assert values["cell_area_um2"] == "667.70"


def test_clean_route_reads_zero(tmp_path):
    completed = run_flow(tmp_path, LOGGED="0", LISTED="0")
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["route_violations"] == "0"


def test_negative_slack_is_printed(tmp_path):
    completed = run_flow(tmp_path, LOGGED="0", LISTED="0", SLACK="-0.0420")
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["slack_fast_ns"] == "-0.0420"


def test_log_and_report_that_disagree_fail(tmp_path):
    completed = run_flow(tmp_path, LOGGED="0", LISTED="2")
    assert completed.returncode != 0
    assert "route_violations" not in completed.stdout
    assert "the log counts 0 violations and the report lists 2" in completed.stderr


def test_missing_count_fails(tmp_path):
    completed = run_flow(tmp_path, LISTED="0")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "no violation count" in completed.stderr


def test_failed_flow_fails(tmp_path):
    completed = run_flow(tmp_path, LOGGED="0", LISTED="0", MAKE_STATUS="2")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "the stock flow failed" in completed.stderr


def test_missing_slack_line_fails(tmp_path):
    completed = run_flow(tmp_path, LOGGED="0", LISTED="0", NO_HOLD="1")
    assert completed.returncode != 0
    assert "slack_slow_ns" not in completed.stdout
    assert "no slack" in completed.stderr


# flow/slack.tcl in tclsh, with openroad's commands stubbed and the two worst slacks given in seconds
SLACK_STUBS = """
foreach name {read_liberty read_db read_sdc set_propagated_clock read_spef set_timing_derate report_checks
              report_clock_latency all_clocks get_ports} {
  proc $name args {}
}
namespace eval sta {
  proc redirect_string_begin {} {}
  proc redirect_string_end {} {
    return "Found 0 unannotated drivers.\\nFound 0 partially unannotated drivers."
  }
  proc worst_slack_cmd {kind} {
    return [dict get {max SETUP min HOLD} $kind]
  }
}
proc report_parasitic_annotation args {}
source flow/slack.tcl
"""


def run_slack(folder, setup, hold):
    script = folder / "slack_stubbed.tcl"
    script.write_text(SLACK_STUBS.replace("SETUP", setup).replace("HOLD", hold))
    environment = dict(os.environ, FLOW_CORNER="slow", FLOW_RESULTS="unused", PDK_ROOT="/unused")
    return subprocess.run(["tclsh", str(script)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=30)


def test_worst_of_setup_and_hold_in_both_orders(tmp_path):
    for setup, hold, worst in [("7.8e-6", "2.6e-10", "0.2600"), ("1.5e-10", "4.0e-9", "0.1500")]:
        completed = run_slack(tmp_path, setup, hold)
        assert completed.returncode == 0, completed.stderr
        assert f"slack_slow_ns = {worst}" in completed.stdout.splitlines()


def test_negative_hold_is_the_worst(tmp_path):
    completed = run_slack(tmp_path, "7.8e-6", "-3.0e-11")
    assert "slack_slow_ns = -0.0300" in completed.stdout.splitlines()


def test_unconstrained_design_fails(tmp_path):
    completed = run_slack(tmp_path, "1e30", "2.6e-10")
    assert completed.returncode != 0
    assert "no constrained path" in completed.stderr
    assert "slack_slow_ns" not in completed.stdout
