# ============================================================================
# voltages.py -- device voltages and reset junctions of a unit deck
# ============================================================================
"""Command bench that reruns a unit deck with every thin-oxide device watched.

The deck's own .control block is replaced: every device terminal node is
saved, the deck's first transient runs, and ngspice's own maxima give each
device's largest |Vgs|, |Vgd| and |Vds|. With --junctions, the reset pfets'
drain-to-well forward bias and junction current are printed as well.
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.bench import ROOT, Corner, run_ngspice  # noqa: E402
from measure.voltages import (  # noqa: E402
    DEVICE_LIMIT, flatten, measure_lines, read_deck, read_device_voltages,
    read_junctions, reset_pfets, save_lines, worst_device)


def deck_body(path):
    """The deck's lines without title, .control block and .end, with
    project includes made absolute; and its first transient command."""
    lines = path.read_text().splitlines()
    body, transient, inside = [], None, False
    for line in lines[1:]:
        lower = line.strip().lower()
        if lower.startswith(".control"):
            inside = True
        elif lower.startswith(".endc"):
            inside = False
        elif inside:
            if transient is None and re.match(r"tran\s", lower):
                transient = line.strip()
        elif lower == ".end":
            continue
        else:
            match = re.match(r"(\s*\.include\s+)(\S+)", line, re.IGNORECASE)
            if match and not pathlib.Path(match.group(2)).is_absolute():
                line = f"{match.group(1)}{ROOT / match.group(2)}"
            body.append(line)
    if transient is None:
        raise SystemExit(f"{path}: no transient to rerun")
    return body, transient


def report_devices(voltages):
    worst = worst_device(voltages)
    print(f"device_voltage_max_v = {worst.largest:.3f}")
    print(f"device_voltage_worst = {worst.device}")
    print(f"device_voltage_worst_pair = {worst.pair}")
    print(f"devices_over_limit = {sum(v.largest > DEVICE_LIMIT for v in voltages)}")
    print(f"devices_checked = {len(voltages)}")


def report(voltages, junctions):
    report_devices(voltages)
    if junctions:
        forward = max(junctions, key=lambda junction: junction.forward)
        current = max(junctions, key=lambda junction: junction.current)
        print(f"reset_junction_forward_max_v = {forward.forward:.4f}")
        print(f"reset_junction_forward_worst = {forward.device}")
        print(f"reset_junction_current_max_a = {current.current:.4e}")
        print(f"reset_junction_current_worst = {current.device}")
        print(f"reset_junctions_checked = {len(junctions)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, type=pathlib.Path)
    parser.add_argument("--junctions", action="store_true",
                        help="also the reset pfets' drain junctions")
    arguments = parser.parse_args()
    corner = Corner()
    source = ROOT / arguments.deck
    body, transient = deck_body(source)

    # devices of the deck as simulated
    text = "\n".join([read_deck(corner.netlist), "\n".join(body)])
    for line in body:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            text += "\n" + read_deck(match.group(1))
    devices = flatten(text)
    junctions = reset_pfets(devices) if arguments.junctions else []
    if arguments.junctions and not junctions:
        raise SystemExit("no reset pfet found for the junction check")

    deck = "\n".join([
        f"device voltages of {arguments.deck}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".param vdd={corner.vdd}",
        *body,
        ".control",
        "set num_threads=1",
        *save_lines(devices, junctions),
        transient,
        *measure_lines(devices, junctions),
        ".endc",
        ".end",
        "",
    ])
    path = corner.directory / "voltages.sp"
    path.write_text(deck)
    log = run_ngspice(corner.directory, path)
    voltages = read_device_voltages(log, devices)
    found = read_junctions(log, junctions) if junctions else []
    report(voltages, found)
    with open(corner.directory / "device_voltages.txt", "w") as table:
        for voltage in sorted(voltages, key=lambda v: -v.largest):
            table.write(f"{voltage.device} {voltage.vgs:.4f} {voltage.vgd:.4f} {voltage.vds:.4f}\n")


if __name__ == "__main__":
    main()
