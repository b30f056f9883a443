# ============================================================================
# wiring.py -- wiring capacitance of named nets in an extracted netlist
# ============================================================================
"""Usage: wiring.py NETLIST.spice [NET ...]

Sums every capacitor that touches a net (to ground and to other nets) in
Magic's extracted netlist, in fF. With no net named, prints the critical
nets of the drawn slice against their wiring budgets, each twin's
difference against 0.5 fF, and the netlist's total.
"""

import sys

CRITICAL = [
    ("xdirect_integrate_p", "xdirect_integrate_n"),
    ("xdirect_sense_p", "xdirect_sense_n"),
    ("xinterp_integrate_p", "xinterp_integrate_n"),
    ("xinterp_sense_p", "xinterp_sense_n"),
    ("gp", "gn"),
    ("xfront_lp", "xfront_ln"),
    ("outp", "outn"),
    ("dp", "dn"),
    ("ip", "in"),
    ("xpre_tail", None),
    ("xdirect_tail", None),
    ("xinterp_tail", None),
    ("xfront_xbsp_gate", "xfront_xbsn_gate"),
    ("xfront_xbsp_top", "xfront_xbsn_top"),
    ("xfront_xbsp_bot", "xfront_xbsn_bot"),
    ("xfront_xbcp_gate", "xfront_xbcn_gate"),
    ("xfront_xbcp_top", "xfront_xbcn_top"),
    ("xfront_xbcp_bot", "xfront_xbcn_bot"),
    ("ph1sb", None),
    ("ph1cb", None),
    ("ph1eb", None),
    ("ph2r", None),
    ("ph2rb", None),
    ("lclk", None),
]

# Wiring budgets of the compact slice (architecture, section 9.3), in fF.
BUDGET = {
    "xdirect_integrate_p": 8.0, "xdirect_integrate_n": 8.0,
    "xinterp_integrate_p": 8.0, "xinterp_integrate_n": 8.0,
    "outp": 8.0, "outn": 8.0,
    "ph1sb": 25.0, "ph1cb": 25.0, "ph1eb": 25.0, "ph2r": 25.0, "ph2rb": 25.0, "lclk": 25.0,
}
TWIN_BUDGET = 0.5


def verdict(value: float, budget: float | None, what: str = "budget") -> str:
    """A figure against its budget: empty when it has none."""
    if budget is None:
        return ""
    return f"  {what} {budget:4.1f} {'met' if value <= budget else 'over'}"


def read_capacitors(text: str) -> list[tuple[str, str, float]]:
    """Capacitor cards as (node, node, farads); a garbled card fails."""
    capacitors = []
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"garbled capacitor card: {line!r}")
        capacitors.append((fields[1], fields[2], float(fields[3])))
    if not capacitors:
        raise ValueError("no capacitor in the netlist")
    return capacitors


def net_femtofarads(capacitors: list[tuple[str, str, float]], net: str) -> float:
    """All capacitance that touches one net, in fF."""
    return 1e15 * sum(value for a, b, value in capacitors if net in (a, b) and a != b)


def total_femtofarads(capacitors: list[tuple[str, str, float]]) -> float:
    return 1e15 * sum(value for _, _, value in capacitors)


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        capacitors = read_capacitors(handle.read())
    nodes = {a for a, _, _ in capacitors} | {b for _, b, _ in capacitors}
    pairs = [(name, None) for name in argv[2:]] or CRITICAL
    for first, second in pairs:
        for name in (first, second):
            if name is not None and name not in nodes:
                raise SystemExit(f"{argv[1]}: no net {name}")
        budgets = BUDGET if len(argv) == 2 else {}
        if second is None:
            a = net_femtofarads(capacitors, first)
            print(f"{first:22s} {a:7.2f} fF{verdict(a, budgets.get(first))}")
        else:
            a = net_femtofarads(capacitors, first)
            b = net_femtofarads(capacitors, second)
            twin = verdict(abs(a - b), TWIN_BUDGET if budgets is BUDGET else None, "twins")
            print(f"{first:22s} {a:7.2f} fF   {second:22s} {b:7.2f} fF   difference {abs(a - b):5.2f} fF"
                  f"{twin}{verdict(max(a, b), budgets.get(first))}")
    if len(argv) == 2:
        print(f"{'all nets':22s} {total_femtofarads(capacitors):7.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
