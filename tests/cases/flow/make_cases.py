#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py   ORFS metrics test cases
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

ROUTE_CLEAN = {
    "detailedroute__route__wirelength": 2870,
    "detailedroute__route__drc_errors__iter:0": 33,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
}

ROUTE_DIRTY = {
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 2,
}

FINISH_MET = {
    "finish__timing__setup__tns": 0,
    "finish__timing__hold__tns": 0,
    "finish__timing__setup__ws": 25.8967,
    "finish__timing__hold__ws": 0.1022,
}

FINISH_MISSED = {
    "finish__timing__setup__ws": -0.25,
    "finish__timing__hold__ws": -0.03,
}

# Setup worse and hold better than FINISH_MET, so that the worst of the two
# takes each slack from a different build
FINISH_MIXED = {
    "finish__timing__setup__ws": 3.5,
    "finish__timing__hold__ws": 0.5,
}

CASES = {
    "route_clean.json":   ROUTE_CLEAN,
    "route_dirty.json":   ROUTE_DIRTY,
    "route_text.json":    {**ROUTE_CLEAN, "detailedroute__route__drc_errors": "0"},
    "finish_met.json":    FINISH_MET,
    "finish_missed.json": FINISH_MISSED,
    "finish_mixed.json":  FINISH_MIXED,
    "missing_hold.json":  {"finish__timing__setup__ws": 25.8967},
    "nonfinite.json":     {**FINISH_MET, "finish__timing__hold__ws": float("nan")},
}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    for name, metrics in CASES.items():
        (folder / name).write_text(json.dumps(metrics, indent=4) + "\n")
    (folder / "garbled.json").write_text(json.dumps(FINISH_MET, indent=4)[:60] + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
