# ============================================================================
# voltages.py -- device voltages and reset junctions of a unit deck
# ============================================================================
"""Command bench that reruns a unit deck with every thin-oxide device watched.

The deck's own .control block is replaced: every device terminal node is
saved, the deck's first transient runs, and ngspice's own maxima give each
device's largest |Vgs|, |Vgd|, |Vds|, |Vgb| where no channel is formed,
|Vsb| and |Vdb|, and each well junction's reverse and forward bias. The
bootstrapped switches' devices are also reported on their own. With
--junctions, the reset pfets' drain-to-well forward bias and junction
current are printed as well.
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.bench import ROOT, Corner, run_ngspice  # noqa: E402
from measure.voltages import (  # noqa: E402
    DEVICE_LIMIT, flatten, inside, measure_lines, read_deck, read_device_voltages,
    read_junctions, read_wells, reset_pfets, save_lines, worst_device)

BOOTSTRAP = "frontend_bootstrap"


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


def report_devices(voltages, prefix="device"):
    worst = worst_device(voltages)
    print(f"{prefix}_voltage_max_v = {worst.largest:.3f}")
    print(f"{prefix}_voltage_worst = {worst.device}")
    print(f"{prefix}_voltage_worst_pair = {worst.pair}")
    print(f"{prefix}s_over_limit = {sum(v.largest > DEVICE_LIMIT for v in voltages)}")
    print(f"{prefix}s_checked = {len(voltages)}")


def report_wells(wells, prefix="well"):
    """The largest reverse and forward bias of the well junctions. A well
    junction is no oxide: its reverse bias is counted against the oxide
    limit only to name the wells that exceed it."""
    reverse = max(wells, key=lambda well: well.reverse)
    forward = max(wells, key=lambda well: well.forward)
    print(f"{prefix}_reverse_max_v = {reverse.reverse:.3f}")
    print(f"{prefix}_reverse_worst = {reverse.well}")
    print(f"{prefix}_forward_max_v = {forward.forward:.3f}")
    print(f"{prefix}_forward_worst = {forward.well}")
    print(f"{prefix}s_over_limit = {sum(well.reverse > DEVICE_LIMIT for well in wells)}")
    print(f"{prefix}s_checked = {len(wells)}")


def report_bootstraps(devices, voltages, wells):
    """The bootstrapped switches' devices and wells alone; a deck without
    them fails, since this check is what make voltages is run for."""
    names = set(inside(devices, BOOTSTRAP))
    if not names:
        raise SystemExit(f"no {BOOTSTRAP} device in the deck")
    report_devices([v for v in voltages if v.device in names], "bootstrap_device")
    bulks = {device.bulk for device in devices if device.name in names}
    report_wells([well for well in wells if well.well in bulks], "bootstrap_well")


def report(voltages, junctions, wells):
    report_devices(voltages)
    report_wells(wells)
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
    wells = read_wells(log, devices)
    found = read_junctions(log, junctions) if junctions else []
    report(voltages, found, wells)
    if any(BOOTSTRAP in device.cells for device in devices):
        report_bootstraps(devices, voltages, wells)
    with open(corner.directory / "device_voltages.txt", "w") as table:
        table.write("# device vgs vgd vds vgb vsb vdb (largest magnitudes, V; vgb where no channel is formed)\n")
        for voltage in sorted(voltages, key=lambda v: -v.largest):
            table.write(voltage.line() + "\n")
    with open(corner.directory / "well_junctions.txt", "w") as table:
        table.write("# well outer reverse forward (largest, V)\n")
        for well in sorted(wells, key=lambda w: -w.reverse):
            table.write(f"{well.well} {well.outer} {well.reverse:.4f} {well.forward:.4f}\n")


if __name__ == "__main__":
    main()
