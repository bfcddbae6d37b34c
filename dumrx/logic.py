"""Logic bench"""

import re
import resource
import sys

from dumrx import cosim, lane
from dumrx.runner import Corner, SimulationFailed, cpu_seconds, progress, report

CASES_MODULE = "dumrx.logic_cases"
TRAINING_NAME = "training.csv"

# every case that the bench must report, the latency runs combined
CASES = ("bring_up", "offset_cal", "level", "cal_timeout", "acquisition_0", "acquisition_4", "acquisition_8",
         "acquisition_12", "wrap_i", "wrap_q", "jitter_plus_200ppm", "jitter_minus_200ppm", "dither", "prbs_count",
         "latency")

# the latency case is judged on two runs that differ only in the forced votes
LATENCY_RUNS = ("latency_late", "latency_early")
LATENCY_LIMIT = 2


def divergence(late, early):
    """Index of the first word whose codes differ between the two runs, with the late run's move
    against the early run's there (negative when the late run's code is the lower), or (None, 0)."""
    if len(late) != len(early) or not late:
        raise ValueError("the two latency runs must give code traces of equal, nonzero length")
    for index, (one, other) in enumerate(zip(late, early)):
        if one != other:
            return index, cosim.code_distance(other, one)
    return None, 0


def latency_case(results):
    """The latency case from the two forced runs: words from the first forced sample to the first code
    that differs, and a late clock must move the code down."""
    runs = [results.pop(name, None) for name in LATENCY_RUNS]
    if any(run is None or not run["passed"] for run in runs):
        notes = "; ".join(run["note"] for run in runs if run is not None)
        return {"passed": False, "figures": {}, "note": f"a latency run failed: {notes}"}
    late, early = (run["figures"]["codes"] for run in runs)
    index, move = divergence(late, early)
    if index is None:
        return {"passed": False, "figures": {}, "note": f"forced votes moved no code in {len(late) - 1} words"}

    # index 0 is the word before the first forced one
    words = index - 1
    passed = 0 <= words <= LATENCY_LIMIT and move < 0
    note = (f"codes part {words} words after the first forced sample, the late run's "
            f"{'lower' if move < 0 else 'higher'} (late {late[index]}, early {early[index]})")
    return {"passed": passed, "figures": {"words": words, "late_move": move}, "note": note}


def run_cases(folder, parameters, testcase=None):
    """Run the bench's cases against the model; the results by case, the latency runs combined."""
    results = cosim.simulate(folder, parameters, CASES_MODULE, settings={"training": str(folder / TRAINING_NAME)},
                             testcase=testcase)
    if testcase is None or any(name in results for name in LATENCY_RUNS):
        results["latency"] = latency_case(results)

    # a case that left no result is a failed one
    for name in CASES if testcase is None else ():
        if name not in results:
            results[name] = {"passed": False, "figures": {}, "note": "the case recorded no result"}
    unknown = sorted(set(results) - set(CASES))
    if unknown:
        raise cosim.CosimFailed(f"cases {unknown} are not in the bench's list")
    return results


def report_cases(results):
    """Print each case's verdict and figures, then the counts; the number of failed cases."""
    failures = 0
    for name, result in results.items():
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise ValueError(f"case name {name!r} is not a figure name")
        passed = bool(result["passed"])
        failures += not passed
        progress(f"case {name}: {'passed' if passed else 'MISSED'}, {result['note']}")
        report(f"case_{name}_passed", int(passed))
        for figure, value in result["figures"].items():
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                report(f"{name}_{figure}", value)
    report("cases", len(results))
    report("failures", failures)
    return failures


def main():
    try:
        corner = Corner.from_environment()
        started = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds()
        result = lane.model_stage(corner)
        progress("logic: the RTL in Icarus around the model, cocotb cases")
        results = run_cases(corner.folder / "cosim", result.parameters)
        report_cases(results)
        report("logic_cpu_min", (cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds() - started) / 60)
    except (SimulationFailed, cosim.CosimFailed, ValueError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
