# ============================================================================
# test_benches.py   tests of the overlap and ramp bench decks
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import noise_bench  # noqa: E402
import overlap_bench  # noqa: E402
from twostep import bench  # noqa: E402
from twostep.codes import MeasurementError  # noqa: E402
from twostep.netlist import port_mismatches  # noqa: E402

CELLS = ["comparator", "ladder", "ota", "mdac_array", "clockgen"]
LIBRARIES = sorted((ROOT / "spice").glob("*.spice"))


@pytest.fixture
def environment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    return {"HEADER": "header.spice", "NETLIST": str(netlist), "DIR": str(tmp_path), "VDD": "1.8",
            "VDDD": "1.8", "CORNER": "tt"}


def overlap_deck(environment, **settings):
    chosen = overlap_bench.cases()
    levels = [0.0] * (bench.SETTLE + len(chosen))
    counts = [8] * bench.SETTLE + [count for _, count in chosen]
    return overlap_bench.deck(environment, levels, counts, bench.edge(len(levels) + 1), **settings)


# ----------------------------------------------------------------------------
# Overlap bench
# ----------------------------------------------------------------------------
def test_overlap_cases_sit_one_segment_off_either_side():
    assert overlap_bench.cases() == [(23, 0), (8, 1), (135, 7), (120, 8), (247, 14), (232, 15)]


def test_overlap_deck_turns_every_body_resistance_off(environment):
    text = overlap_deck(environment, body_resistance=False)
    alters = [line for line in text.splitlines() if line.startswith("alter @m.")]
    assert len(alters) == 1798
    assert len(set(alters)) == len(alters)
    for instance, _ in overlap_bench.BLOCKS:
        assert any(line.startswith(f"alter @m.{instance}.") for line in alters)
    assert text.index(alters[-1]) < text.index("\nrun\n")
    assert ".options klu reltol=3e-4\n" in text
    assert "stage.txt" not in text


def test_overlap_deck_probes_the_output_stage(environment):
    stage = overlap_bench.output_devices(ROOT / "spice" / "ota.spice")
    assert [path for _, path in stage[:4]] == [
        "xmdac.xota.xm8.msky130_fd_pr__nfet_01v8_lvt", "xmdac.xota.xm12.msky130_fd_pr__pfet_01v8",
        "xmdac.xota.xm6.msky130_fd_pr__nfet_01v8", "xmdac.xota.xm10.msky130_fd_pr__pfet_01v8"]
    text = overlap_deck(environment, stage=stage)
    assert "@m.xmdac.xota.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in text
    assert "wrdata stage.txt" in text


def test_overlap_deck_keeps_body_resistance_and_takes_options(environment):
    assert "alter @m." not in overlap_deck(environment)
    assert ".options klu\n" in overlap_deck(environment, options="klu")


def test_overlap_deck_without_a_block_fails(environment):
    netlist = Path(environment["NETLIST"])
    netlist.write_text(netlist.read_text().replace(".subckt clockgen", ".subckt clock_generator"))
    with pytest.raises(MeasurementError, match="clockgen is not in the netlist"):
        overlap_deck(environment, body_resistance=False)


# ----------------------------------------------------------------------------
# Port counts of the subcircuit instances in every deck
# ----------------------------------------------------------------------------
def body(deck_text):
    """A deck without its title line, which ngspice never reads as a device."""
    return deck_text.split("\n", 1)[1]


@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_bench_deck_gives_every_subcircuit_its_ports(deck):
    assert port_mismatches(body(deck.read_text()), LIBRARIES) == []


def test_overlap_deck_gives_every_subcircuit_its_ports(environment):
    assert port_mismatches(body(overlap_deck(environment)), LIBRARIES) == []


@pytest.mark.parametrize("make", [noise_bench.deck, noise_bench.weigh_deck], ids=["noise", "weigh"])
def test_noise_decks_give_every_subcircuit_its_ports(environment, make):
    assert port_mismatches(body(make(environment)), LIBRARIES) == []


def test_instance_short_of_a_port_is_found():
    text = ".subckt pair a b c\nr1 a b 1\nr2 b c 1\n.ends\nx1 n1 n2 pair\nx2 n1 n2 n3 pair\n"
    assert port_mismatches(text) == [("x1", "pair", 2, 3)]


# ----------------------------------------------------------------------------
# Ramp bench arguments
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("words, message", [
    (["points", "15,16", "--settle", "0"], "--settle must be at least 1"),
    (["points", "15,16", "--settle", "two"], "invalid int value"),
    (["points", "15,16", "--step", "fast"], "invalid float value"),
    (["points", "15,16", "--step", "0"], "--step must be positive"),
])
def test_ramp_bench_refuses_bad_arguments(words, message):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "ramp_bench.py"), *words],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert message in result.stderr


# ----------------------------------------------------------------------------
# Noise bench
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("common_mv", [-1.0, 1.1, 4.9, -4.9])
def test_noise_operating_point_held_at_vcm_passes(common_mv):
    assert noise_bench.held_common_mode(common_mv) == common_mv


@pytest.mark.parametrize("common_mv", [130.0, -551.1, 5.1, float("nan")])
def test_noise_operating_point_off_vcm_fails(common_mv):
    with pytest.raises(MeasurementError, match="did not hold it"):
        noise_bench.held_common_mode(common_mv)


def test_feedback_units_found_by_their_switch_to_the_output():
    netlist = ROOT / "spice" / "mdac_array.spice"
    plates = noise_bench.feedback_plates(netlist)
    assert "cfp" in plates and not any(name.startswith("bp") for name in plates)
    body = noise_bench.subcircuit(netlist, "mdac_array")
    assert len(noise_bench.mim_area(body, "sump")) == 18
    assert noise_bench.mim_area(body, "sump", plates) == [(4.82, 4.82), (4.82, 4.82)]


def test_feedback_units_by_nets_of_an_extracted_array(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text("* flat\n.subckt mdac_array sump outp phi2 vssa\n"
                       "x0 sump a_10_20# sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82\n"
                       "x1 sump a_30_20# sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82\n"
                       "x2 outp phi2 a_30_20# vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15\n.ends\n")
    plates = noise_bench.feedback_plates(netlist)
    assert plates == {"a_30_20#"}
    assert noise_bench.mim_area(noise_bench.subcircuit(netlist, "mdac_array"), "sump", plates) == [(4.82, 4.82)]


def test_array_without_output_switch_fails(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text("* flat\n.subckt mdac_array sump outp\nx0 sump b sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n.ends\n")
    with pytest.raises(MeasurementError, match="no switch of mdac_array reaches outp"):
        noise_bench.feedback_plates(netlist)
    with pytest.raises(MeasurementError, match="bottom plate on cfp"):
        noise_bench.mim_area(noise_bench.subcircuit(netlist, "mdac_array"), "sump", {"cfp"})


# ----------------------------------------------------------------------------
# Overlap bench output stage
# ----------------------------------------------------------------------------
def write_stage(folder, rows):
    """wrdata layout: each vector's column follows its own copy of the time."""
    lines = [" ".join(f"{time:.6e} {value:.6f}" for value in values) for time, values in rows]
    (folder / "stage.txt").write_text("\n".join(lines) + "\n")


def stage_rows(first, second):
    """Two devices over three time points: before, inside and after the first amplify phase."""
    start = bench.edge(bench.SETTLE)
    times = [start - 50e-9, start + 50e-9, start + 150e-9]
    return [(times[0], [0.0, 0.0, 0.0, 0.0]), (times[1], [first, 0.1, -second, -0.2]),
            (times[2], [0.0, 0.0, 0.0, 0.0])]


def test_output_stage_takes_the_least_headroom_in_either_order(tmp_path):
    stage = [("a", "x.a"), ("b", "x.b")]
    start = bench.edge(bench.SETTLE)
    residue = {"resp": ([start + 50e-9], [0.90]), "resn": ([start + 50e-9], [0.76])}
    write_stage(tmp_path, stage_rows(0.15, 0.23))
    least, excursion = overlap_bench.output_stage(tmp_path, stage, residue, 1)
    assert least == pytest.approx(0.03) and excursion == pytest.approx(0.03)
    write_stage(tmp_path, stage_rows(0.13, 0.25))
    least, _ = overlap_bench.output_stage(tmp_path, stage, residue, 1)
    assert least == pytest.approx(0.03)
    write_stage(tmp_path, stage_rows(0.08, 0.25))
    least, _ = overlap_bench.output_stage(tmp_path, stage, residue, 1)
    assert least == pytest.approx(-0.02)


def test_output_stage_needs_its_waves(tmp_path):
    stage = [("a", "x.a"), ("b", "x.b")]
    residue = {"resp": ([0.0], [0.8]), "resn": ([0.0], [0.8])}
    with pytest.raises(MeasurementError, match="cannot read"):
        overlap_bench.output_stage(tmp_path, stage, residue, 1)
    (tmp_path / "stage.txt").write_text("1e-9 0.1 1e-9 0.1\n")
    with pytest.raises(MeasurementError, match="fields"):
        overlap_bench.output_stage(tmp_path, stage, residue, 1)
