#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py   simulator output test cases
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

FINISH = "benches/logic/wake_seq_tb.sv:533: $finish called at 107275668 (1ps)"
NOTE   = "wake: 20.00 MHz: ready 1033.3 ns after en, release 16 cycles, vout 1.1995 V at ready, 1.1995 V final"
MISS_1 = "logic: first wake: HOLD lasted 3.00 cycles, not 4 (at 3025.7 ns)"
MISS_2 = "logic: en low in HOLD: HOLD lasted 3.00 cycles, not 4 (at 9925.7 ns)"

CASES = {
    "clean.txt":        [NOTE, "failures = 0", FINISH],
    "two_failures.txt": [MISS_1, NOTE, MISS_2, "failures = 2", FINISH],
    "no_figure.txt":    [NOTE, FINISH],
    "two_figures.txt":  [NOTE, "failures = 0", "failures = 0", FINISH],
    "negative.txt":     [NOTE, "failures = -1", FINISH],
    "vvp_error.txt":    [NOTE,
                         "VVP ERROR: %cmp/u operand width mismatch: lval=0'b, rval=48'b0110010101101110",
                         "failures = 0", FINISH],
    "reset_clean.txt":  ["unknown_outputs = 0",
                         "benches/logic/wake_seq_reset_tb.sv:120: $finish called at 5000000 (1ps)"],
}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    for name, lines in CASES.items():
        (folder / name).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
