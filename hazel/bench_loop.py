# ============================================================================
# bench_loop.py           OTA1 and OTA2 loop benches on the IP's own levels
# ============================================================================

import os
import re
import sys

from hazel import blocks, netlist
from hazel.bench_model import Corner
from hazel.blocks import BlockError
from hazel.measure import MeasureError

BENCHES = os.path.join(blocks.ROOT, "benches")

# The amplifier instance of each level, and the probe that the deck defines
AMPLIFIER   = "xota"
PROBE       = "Xprobe"
PROBE_CELL  = "loop_probe"
PROBE_PORTS = ["inp", "inn", "cmfb", "gate_inp", "gate_inn", "gate_cmfb", "outp", "outn", "vcm", "vcmi"]
INJECTIONS  = ["dv", "di", "cv", "ci"]
OPENED      = {"inp": "probe_inp", "inn": "probe_inn", "cmfb": "probe_cmfb"}
LEVELS      = ["integrator1", "summer"]

FIGURES = {
    "ota1_loop": ["pm_deg", "cm_pm_deg", "pm1_deg", "pm2_deg", "cm_pm1_deg", "cm_pm2_deg",
                  "ugf1_mhz", "ugf2_mhz", "cm_ugf1_mhz", "cm_ugf2_mhz"],
    "ota2_loop": ["pm_deg", "cm_pm_deg", "pm1_deg", "cm_pm1_deg", "cm_pm2_deg",
                  "ugf1_mhz", "cm_ugf1_mhz", "cm_ugf2_mhz", "loop2_peak_db"],
}

ECHO      = re.compile(rf"^(\w+) = ({blocks.NUMBER})$", re.MULTILINE)
FALLBACK  = re.compile(r"^Note: Transient op started", re.MULTILINE)


# ----------------------------------------------------------------------------
# Probe splice
# ----------------------------------------------------------------------------

def splice(lines, level, cells_text):
    # Opens the amplifier's inp, inn and cmfb connections inside level and closes each
    # through the deck's probe, whose injections become parameters of level.
    found = netlist.subckt_blocks(lines)
    if level not in found:
        raise BlockError(f"the deck holds no subcircuit {level}")
    ports, start, header, end = found[level]
    for net in ("vcm", "vcmi"):
        if net not in ports:
            raise BlockError(f"{level} has no port {net} for the probe's servos")

    amplifiers = [item for item in netlist.instances(lines, start, end) if item[2].lower() == AMPLIFIER]
    if len(amplifiers) != 1:
        raise BlockError(f"{level}: {len(amplifiers)} instances named {AMPLIFIER}, expected one")
    first, last, name, nodes, model, params = amplifiers[0]

    amp_ports = netlist.ports_of(cells_text, model)
    if len(amp_ports) != len(nodes):
        raise BlockError(f"{level}: {name} has {len(nodes)} nodes, {model} has {len(amp_ports)} ports")
    missing = [port for port in list(OPENED) + ["outp", "outn"] if port not in amp_ports]
    if missing:
        raise BlockError(f"{model} has no port {' '.join(missing)}")
    nets = dict(zip(amp_ports, nodes))

    taken = netlist.words(lines, start, end)
    clash = sorted(taken & (set(OPENED.values()) | {PROBE.lower()} | set(INJECTIONS)))
    if clash:
        raise BlockError(f"{level} already uses {' '.join(clash)}")

    opened = [OPENED.get(port, net) for port, net in zip(amp_ports, nodes)]
    amplifier = " ".join([name] + opened + [model] + params)
    probe = " ".join([PROBE, nets["inp"], nets["inn"], nets["cmfb"]] + list(OPENED.values())
                     + [nets["outp"], nets["outn"], "vcm", "vcmi", PROBE_CELL]
                     + [f"{injection}={{{injection}}}" for injection in INJECTIONS])

    result = list(lines)
    result[header] = result[header] + " " + " ".join(f"{injection}=0" for injection in INJECTIONS)
    result[first:last + 1] = [amplifier, probe]
    return result


def check_probe(lines):
    found = netlist.subckt_blocks(lines)
    if PROBE_CELL not in found:
        raise BlockError(f"the deck defines no {PROBE_CELL}")
    if found[PROBE_CELL][0] != PROBE_PORTS:
        raise BlockError(f"{PROBE_CELL} ports are {' '.join(found[PROBE_CELL][0])}, "
                         f"expected {' '.join(PROBE_PORTS)}")


def build(template, header, cells_path):
    deck = blocks.build_deck(template, header, cells_path)
    cells_text = blocks.read_text(cells_path)
    lines = deck.splitlines()
    check_probe(lines)
    for level in LEVELS:
        lines = splice(lines, level, cells_text)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(text, wanted):
    # Every "name = number" line that the deck echoes, the wanted ones exactly once. A DC point
    # that Newton did not reach comes from a transient that the chokes keep far from DC, so
    # such a run gives no figure.
    if FALLBACK.search(text):
        raise BlockError("the operating point fell back to a transient")
    found = {}
    for name, value in ECHO.findall(text):
        if name in found:
            raise BlockError(f"{name}: printed twice")
        found[name] = float(value)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BlockError(f"no figure {' '.join(missing)}")
    return found


def main(argv=sys.argv[1:]):
    if len(argv) != 1 or argv[0] not in FIGURES:
        print(f"usage: python3 -m hazel.bench_loop {'|'.join(FIGURES)}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        corner = Corner()
        deck = build(os.path.join(BENCHES, f"{bench}.sp"), corner.header, corner.netlist)
        text = blocks.run_ngspice(deck, corner.directory, bench)
        values = figures(text, FIGURES[bench])
    except (BlockError, MeasureError) as error:
        print(f"hazel.bench_loop: {error}", file=sys.stderr)
        return 1
    blocks.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
