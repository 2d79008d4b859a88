#!/usr/bin/env python3
"""CPU time of each bench run of a signoff run, against the architecture's budget.

Reads every run.log under the signoff output folder and prints one line a
run. The budgets are the architecture's bench table, in minutes a corner.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.cpu import cpu_seconds  # noqa: E402
from meas.data import MeasError  # noqa: E402

BUDGET_MIN = {"ramp": 10, "gains": 6, "fpn": 5, "settle": 1, "loops": 0.5, "noise": 1,
              "startup": 5, "hold": 2, "model": 12, "logic": 10, "flow": 10}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/readout")
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        print(f"cpu: no run.log under {folder}")
        return 1
    over = 0
    print(f"{'run':<48} {'seconds':>9} {'budget':>7}  verdict")
    for log in logs:
        name = str(log.parent.relative_to(folder))
        bench = next((part for part in log.parent.parts if part in BUDGET_MIN), None)
        try:
            seconds, kind = cpu_seconds(log.read_text(errors="replace"))
        except MeasError as error:
            print(f"{name:<48} {'-':>9} {'-':>7}  no time in the log ({error})")
            continue
        if bench is None:
            print(f"{name:<48} {seconds:>9.1f} {'-':>7}  no budget ({kind} time)")
            continue
        budget = BUDGET_MIN[bench] * 60
        text = log.read_text(errors="replace")
        stopped = "simulation(s) aborted" in text or "Timestep too small" in text
        verdict = "over the budget" if seconds > budget else "within the budget"
        if stopped:
            verdict = "stopped early, the time says nothing of the budget"
        over += seconds > budget and not stopped
        print(f"{name:<48} {seconds:>9.1f} {budget:>7.0f}  {verdict} ({kind} time)")
    print(f"cpu: {len(logs)} runs, {over} over their budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
