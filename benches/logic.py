"""Logic bench: lunwl_ctrl around the timed model of the macro in Icarus, on the search and
field re-run cases of tests/cases, with the model's parameters from block runs at the corner."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure, model, spicerun  # noqa: E402

SOURCES = ["rtl/lunwl_ctrl.sv", "rtl/lunwl_ctrl_cosim.sv", "model/lunwl_macro.sv", "tests/lunwl_ctrl_tb.sv"]
CASES = "tests/cases/ctrl_cases.txt"
RERUN_CASES = "tests/cases/ctrl_rerun_cases.txt"
COUNTS = ("cases", "behavioural_only", "rerun_cases", "unknown_outputs", "failures")

_CASE = re.compile(r"^case \S+: (code=\d+ fail=[01] clip=[01] floor=[01] cycles=\d+ ready_after_ns=[0-9.]+ "
                   r"late_reads=\d+|behavioural array only)$")
_RERUN = re.compile(r"^rerun \S+: code=\d+ fail=[01] clip=[01] floor=[01] reruns=\d+ resets=\d+ rescues=\d+ "
                    r"lost_rows=\d+$")
_COUNT = re.compile(r"^(\w+) = (\d+)$")
_FAIL = re.compile(r"^FAIL \S.*: .+$")
# Icarus closes a passing run with $finish and a failing one with $fatal
_CLOSING = re.compile(r"^(PASS|\S+:\d+: \$finish called at \d+ \(\S+\)|FATAL: \S+:\d+: FAIL|\s+Time: \d+\s+Scope: \S+)$")


class LogicError(Exception):
    pass


def case_lines(text):
    """Case lines of a case file: neither blank nor a comment."""
    return sum(1 for line in text.splitlines() if line.strip() and not line.startswith("#"))


def figures(log, exit_code, cases, rerun_cases):
    """Counts of a whole run of the testbench. Every line must be one that it prints, every count
    must be there, every case of both files must have run, and the exit code must agree."""
    counts, fails = {}, 0
    for line in log.splitlines():
        count = _COUNT.match(line)
        if count and count[1] in COUNTS:
            if count[1] in counts:
                raise LogicError(f"{count[1]} printed twice")
            counts[count[1]] = int(count[2])
        elif _FAIL.match(line):
            fails += 1
        elif not (_CASE.match(line) or _RERUN.match(line) or _CLOSING.match(line) or not line.strip()):
            raise LogicError(f"unparsed line: {line.strip()[:200]}")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise LogicError(f"the testbench printed no {', '.join(missing)}")
    if counts["cases"] + counts["behavioural_only"] != cases:
        raise LogicError(f"{counts['cases']} search cases ran and {counts['behavioural_only']} were left to the "
                         f"behavioural array, of {cases}")
    if counts["rerun_cases"] != rerun_cases:
        raise LogicError(f"{counts['rerun_cases']} re-run cases ran, of {rerun_cases}")
    if fails != counts["failures"]:
        raise LogicError(f"{fails} FAIL lines for {counts['failures']} failures")
    if (exit_code != 0) != (counts["failures"] > 0):
        raise LogicError(f"exit code {exit_code} with {counts['failures']} failures")
    return counts


def main():
    supply = float(spicerun.environment("SIGNOFF_VDD"))
    reference = float(spicerun.environment("SIGNOFF_VREF"))
    folder = spicerun.environment("SIGNOFF_DIR")

    parameters, _ = model.block_parameters(folder, supply, reference)
    path = os.path.join(folder, "model_parameters.txt")
    with open(path, "w") as handle:
        handle.write(model.parameter_text(parameters))

    program = os.path.join(folder, "logic.vvp")
    sources = [os.path.join(spicerun.ROOT, source) for source in SOURCES]
    case_files = [os.path.join(spicerun.ROOT, name) for name in (CASES, RERUN_CASES)]
    log, code = model.icarus(folder, ["iverilog", "-g2012", "-DMACRO_MODEL", "-o", program, "-s", "lunwl_ctrl_tb",
                                      *sources])
    if code != 0:
        raise LogicError(f"iverilog exit code {code}: {log.strip()[-300:]}")

    # a run with failures still prints its counts and exits non-zero
    log, code = model.icarus(folder, ["vvp", "-n", program, f"+cases={case_files[0]}", f"+reruns={case_files[1]}",
                                      f"+model_params={path}", f"+vdd={supply}", f"+vref={reference}"], timeout=1800)
    counts = []
    for name in case_files:
        with open(name) as handle:
            counts.append(case_lines(handle.read()))
    print(measure.figures_text(figures(log, code, *counts)))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, measure.MeasureError, model.ModelError, LogicError, OSError) as error:
        sys.exit(f"logic: {error}")
