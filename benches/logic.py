# ============================================================================
# logic.py -- logic bench and reset test in Icarus
# ============================================================================
"""Compiles and runs the self-checking logic bench and the reset test.

Both are built and run in the folder that signoff gives (SIGNOFF_DIR, or the
first argument). Prints failures, bubble_error_lsb and reset_unknowns, and
exits non-zero when a compile or run fails or a figure is missing.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.bench import LOGIC_SOURCES  # noqa: E402

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
BENCH = ROOT / "benches" / "logic"

# top module, its bench files, the figures it must print
RUNS = [
    ("logic_tb", [BENCH / "logic_tb.sv", BENCH / "comparator_array.sv"],
     ["failures", "bubble_error_lsb"]),
    ("reset_tb", [BENCH / "reset_tb.sv"], ["reset_unknowns"]),
]


def run(command, log):
    """Runs one tool into its log; a non-zero exit ends the bench."""
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text()
    if result.returncode != 0:
        sys.stdout.write(text[-4000:])
        raise SystemExit(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def figures(text, names, log):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"{name} printed {len(found)} times in {log}")
        values[name] = found[0]
    return values


def main():
    if len(sys.argv) > 1:
        directory = pathlib.Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("no build folder: give one or run through signoff")
    directory.mkdir(parents=True, exist_ok=True)

    results = {}
    for top, sources, names in RUNS:
        compiled = directory / f"{top}.vvp"
        run([IVERILOG, *FLAGS, "-s", top, "-o", str(compiled), *map(str, sources), *map(str, LOGIC_SOURCES)],
            directory / f"{top}.compile.log")
        # keep_going lets a failed check end in the count, not in $fatal
        text = run([VVP, "-N", str(compiled), "+keep_going"], directory / f"{top}.log")
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{top}: {line}")
        results.update(figures(text, names, directory / f"{top}.log"))

    for name in ("failures", "bubble_error_lsb", "reset_unknowns"):
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    main()
