# ============================================================================
# test_benches.py         Benches hold the IP's own blocks, never copies
# ============================================================================

from pathlib import Path

import pytest

from hazel import bench_loop, blocks, netlist
from hazel.blocks import BlockError

ROOT     = Path(__file__).parent.parent
CIRCUITS = ROOT / "circuits"
CASES    = Path(__file__).parent / "cases"
DECKS    = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "model").glob("*.sp"))

SWITCHES  = {"tgate", "tgate_small", "nswitch", "bootstrap_switch"}
KIT       = ("sky130_fd_pr__", "sky130_fd_sc_")
DEVICES   = set("MDQJ")
BENCH     = set("VIRLBEFGHA")
LOAD_NETS = {"0", "gnd", "vss", "vdd", "vcm", "vcmi"}

# Elements of the IP's kind that a deck may hold beside the IP's blocks, with the reason
ALLOWED = {
    "benches/ota_op.sp": (
        {"XR1T"},
        "OTA1 is simulated as extracted and extraction renumbers its devices, so its tail is "
        "read through a replica whose terminals follow the drawn tail; "
        "test_ota1_tail_replica_matches_the_circuit holds the replica to circuits/ota1.spice"),
    "benches/model/ota_noise.sp": (
        {"XCtp", "XCtn", "XCk1p", "XCk1n", "XCfp", "XCfn", "XCffp", "XCffn", "XCcp", "XCcn",
         "XCdp", "XCdn", "XCep", "XCen", "XCyp", "XCyn", "XCsp", "XCsn", "XCk2p", "XCk2n"},
        "ngspice has no periodic noise analysis, so each amplifier is held in its working phase "
        "with that phase's capacitors wired straight to its nodes, which keeps the switches' "
        "kT/C noise, counted by the model, out of the density; "
        "test_noise_deck_capacitors_match_the_circuits holds each to the IP's capacitors"),
    "benches/ota1_gain.sp": (
        {"Cfp", "Cfn"},
        "the gain is the ratio of output to gate increments along a slow ramp, which the "
        "plain capacitor standing for CI closes the loop for but does not set"),
    "benches/model/ota_gain.sp": (
        {"Cfp1", "Cfn1", "Cfp2", "Cfn2"},
        "each gain is the ratio of output to gate increments along a slow ramp, which the "
        "plain capacitors standing for CI and Cf close the loops for but do not set"),
}


# ----------------------------------------------------------------------------
# Deck scan
# ----------------------------------------------------------------------------

def ip_cells():
    names = set()
    for path in CIRCUITS.glob("*.spice"):
        names |= netlist.defined_subckts(path.read_text())
    return names


def copies(text, cells):
    # Switches, transistors and capacitors of the IP's kind that a deck places beside the IP's
    # blocks, as (line, name, what); a deck that places no block above the switches has none.
    own = netlist.defined_subckts(text)
    found = [(0, name, "defines the IP's own subcircuit") for name in sorted(own & cells)]
    items = netlist.elements(text)
    blocks = [item for item in items if item[3] in cells - SWITCHES]
    if not blocks:
        return found
    for line, name, nodes, model, _ in items:
        letter = name[0].upper()
        if model is not None:
            if model in SWITCHES:
                found.append((line, name, f"switch {model}"))
            elif model.startswith(KIT):
                found.append((line, name, f"kit device {model}"))
            elif model not in cells and model not in own:
                found.append((line, name, f"unknown subcircuit {model}"))
        elif letter in DEVICES:
            found.append((line, name, "transistor or diode"))
        elif letter == "C":
            if not LOAD_NETS & {node.lower() for node in nodes}:
                found.append((line, name, "capacitor between circuit nodes"))
        elif letter not in BENCH:
            found.append((line, name, "element of no known bench kind"))
    return found


def relative(path):
    return path.relative_to(ROOT).as_posix()


@pytest.mark.parametrize("deck", DECKS, ids=relative)
def test_deck_places_no_copy_beside_the_ip(deck):
    allowed, _ = ALLOWED.get(relative(deck), (set(), ""))
    found = [item for item in copies(deck.read_text(), ip_cells()) if item[1] not in allowed]
    assert not found, "\n".join(f"{relative(deck)}:{line}: {name}, {what}" for line, name, what in found)


def test_every_allowance_is_still_needed():
    cells = ip_cells()
    for path, (names, reason) in ALLOWED.items():
        assert reason
        placed = {item[1] for item in copies((ROOT / path).read_text(), cells)}
        assert names <= placed, f"{path}: {' '.join(sorted(names - placed))} no longer placed"


def test_planted_switch_beside_the_integrator_fails():
    found = copies((CASES / "planted_tgate.sp").read_text(), ip_cells())
    assert [(name, what) for _, name, what in found] == [("Xsump", "switch tgate")]


def test_planted_transistor_beside_the_amplifier_fails():
    found = copies((CASES / "planted_transistor.sp").read_text(), ip_cells())
    assert [(name, what) for _, name, what in found] == [
        ("XMT", "kit device sky130_fd_pr__pfet_01v8"), ("Cfb", "capacitor between circuit nodes")]


def test_planted_copy_of_a_block_fails():
    text = (CASES / "planted_tgate.sp").read_text() + (CIRCUITS / "nswitch.spice").read_text()
    found = copies(text, ip_cells())
    assert (0, "nswitch", "defines the IP's own subcircuit") in found


def test_switch_bench_alone_passes():
    text = (ROOT / "benches" / "switches.sp").read_text()
    assert copies(text, ip_cells()) == []


# ----------------------------------------------------------------------------
# OTA1 tail replica
# ----------------------------------------------------------------------------

REPLICA_KEYS = ("w", "l", "nf", "ad", "as", "pd", "ps")


def replica_differences(bench_text, circuit_text):
    _, _, _, replica_model, replica = netlist.element(bench_text, "XR1T")
    _, _, _, model, original = netlist.element(circuit_text, "XMTAIL")
    found = []
    if replica_model != model:
        found.append(f"model {replica_model} against {model}")
    for key in REPLICA_KEYS:
        if replica.get(key) is None or float(replica[key]) != float(original.get(key, "nan")):
            found.append(f"{key} {replica.get(key)} against {original.get(key)}")
    return found


def test_ota1_tail_replica_matches_the_circuit():
    bench = (ROOT / "benches" / "ota_op.sp").read_text()
    assert replica_differences(bench, (CIRCUITS / "ota1.spice").read_text()) == []


def test_resized_tail_fails_the_replica():
    bench = (ROOT / "benches" / "ota_op.sp").read_text()
    circuit = (CIRCUITS / "ota1.spice").read_text()
    resized = circuit.replace("w=200 l=2 nf=20 ad=29 as=31.9", "w=240 l=2 nf=24 ad=29 as=31.9", 1)
    assert resized != circuit
    assert replica_differences(bench, resized) == ["w 200 against 240", "nf 20 against 24"]


# ----------------------------------------------------------------------------
# Noise deck capacitors
# ----------------------------------------------------------------------------

# Each capacitor of the noise deck against the IP capacitors that it stands for, in parallel,
# in the half cycle where the a members sample
CMFB_PAIR  = [("cmfb", "XCSP"), ("cmfb", "XCRAP")]
TRIM_UNITS = {side: [("trim_dac", f"XC{side}{bit}") for bit in range(7)] for side in "PN"}
NOISE_TWINS = {
    "XCfp":  [("summer", "XCfp")],  "XCfn":  [("summer", "XCfn")],
    "XCffp": [("summer", "XCffp")], "XCffn": [("summer", "XCffn")],
    "XCcp":  [("summer", "XCcp")],  "XCcn":  [("summer", "XCcn")],
    "XCdp":  [("summer", "XCdbp")], "XCdn":  [("summer", "XCdbn")],
    "XCep":  [("summer", "XCebp")], "XCen":  [("summer", "XCebn")],
    "XCsp":  [("summer", "XCeap")], "XCsn":  [("summer", "XCean")],
    "XCyp":  [("summer", "XCyp")],  "XCyn":  [("summer", "XCyn")],
    "XCk1p": CMFB_PAIR, "XCk1n": CMFB_PAIR, "XCk2p": CMFB_PAIR, "XCk2n": CMFB_PAIR,
    "XCtp":  TRIM_UNITS["P"], "XCtn": TRIM_UNITS["N"],
}
AREA_TOLERANCE = 0.005


def area(item):
    _, _, _, model, params = item
    return model, float(params["w"]) * float(params["l"])


def noise_differences(bench_text, circuit_texts):
    found = []
    for name, twins in NOISE_TWINS.items():
        model, value = area(netlist.element(bench_text, name))
        parts = [area(netlist.element(circuit_texts[cell], twin)) for cell, twin in twins]
        total = sum(part for _, part in parts)
        if {part_model for part_model, _ in parts} != {model}:
            found.append(f"{name}: model {model}")
        elif abs(value - total) > AREA_TOLERANCE * total:
            found.append(f"{name}: {value:.2f} um2 against {total:.2f} um2")
    return found


def circuit_texts():
    return {cell: (CIRCUITS / f"{cell}.spice").read_text() for cell in ("summer", "cmfb", "trim_dac")}


def test_noise_deck_capacitors_match_the_circuits():
    assert set(NOISE_TWINS) == ALLOWED["benches/model/ota_noise.sp"][0]
    bench = (ROOT / "benches" / "model" / "ota_noise.sp").read_text()
    assert noise_differences(bench, circuit_texts()) == []


def test_resized_feedback_capacitor_fails_the_noise_deck():
    bench = (ROOT / "benches" / "model" / "ota_noise.sp").read_text()
    texts = circuit_texts()
    texts["summer"] = texts["summer"].replace("XCfp s2p op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
                                              "XCfp s2p op sky130_fd_pr__cap_mim_m3_1 w=12 l=12")
    assert noise_differences(bench, texts) == ["XCfp: 121.66 um2 against 144.00 um2"]


# ----------------------------------------------------------------------------
# Loop probe splice
# ----------------------------------------------------------------------------

CELLS = """\
.subckt amp inp inn outp outn cmfb vdd vss
.ends amp
"""

LEVEL = """\
.subckt stage a b vcm vcmi vdd vss
Xota  sn sp a b cm vdd vss amp
Rload a b 1k
.ends stage
"""

PROBE = """\
.subckt loop_probe inp inn cmfb gate_inp gate_inn gate_cmfb outp outn vcm vcmi dv=0 di=0 cv=0 ci=0
.ends loop_probe
"""


def test_splice_opens_the_amplifier_through_the_probe():
    lines = bench_loop.splice(LEVEL.splitlines(), "stage", CELLS)
    assert lines == [
        ".subckt stage a b vcm vcmi vdd vss dv=0 di=0 cv=0 ci=0",
        "Xota probe_inp probe_inn a b probe_cmfb vdd vss amp",
        "Xprobe sn sp cm probe_inp probe_inn probe_cmfb a b vcm vcmi loop_probe "
        "dv={dv} di={di} cv={cv} ci={ci}",
        "Rload a b 1k",
        ".ends stage",
    ]


def test_splice_refuses_a_level_without_its_amplifier():
    level = LEVEL.replace("Xota ", "Xamp ")
    with pytest.raises(BlockError, match="0 instances named xota"):
        bench_loop.splice(level.splitlines(), "stage", CELLS)


def test_probe_ports_are_checked():
    bench_loop.check_probe(PROBE.splitlines())
    with pytest.raises(BlockError, match="loop_probe ports"):
        bench_loop.check_probe(PROBE.replace(" gate_cmfb", "").splitlines())


def test_loop_decks_define_the_probe():
    for bench in bench_loop.FIGURES:
        path = str(ROOT / "benches" / f"{bench}.sp")
        bench_loop.check_probe(blocks.expand(path, ip_cells(), {path}))


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

LOG = """\
Note: Starting true gmin stepping
Note: True gmin stepping completed
pm_deg = 80.31
cm_pm_deg = 84.93
"""


def test_figures_are_read_once_each():
    assert bench_loop.figures(LOG, ["pm_deg", "cm_pm_deg"]) == {"pm_deg": 80.31, "cm_pm_deg": 84.93}
    with pytest.raises(BlockError, match="no figure ugf1_mhz"):
        bench_loop.figures(LOG, ["pm_deg", "ugf1_mhz"])
    with pytest.raises(BlockError, match="printed twice"):
        bench_loop.figures(LOG + "pm_deg = 81\n", ["pm_deg"])


def test_withdrawn_figure_fails():
    text = LOG.replace("pm_deg = 80.31", "operating point check failed\npm_deg = ")
    with pytest.raises(BlockError, match="no figure pm_deg"):
        bench_loop.figures(text, ["pm_deg"])


def test_transient_operating_point_fails():
    text = "Note: source stepping failed\nNote: Transient op started\n" + LOG
    with pytest.raises(BlockError, match="fell back to a transient"):
        bench_loop.figures(text, ["pm_deg"])
