# ============================================================================
# test_extract.py : netlist clean-up of the core's extraction
# ============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import extract  # noqa: E402

PORTS = ["IN", "OUT", "VDD", "VSS"]


def magic_text():
    with open(os.path.join(HERE, "cases", "magic_merged.spice")) as handle:
        return handle.read()


def device(netlist, name):
    return next(line.split() for line in netlist.split("\n") if line.startswith(name + " "))


def test_ports_and_name():
    netlist = extract.tidy(magic_text(), "cell", PORTS)
    assert ".subckt cell IN OUT VDD VSS" in netlist
    assert netlist.rstrip().endswith(".ends cell")


def test_merged_transistor_draws_mismatch_of_its_area():
    words = device(extract.tidy(magic_text(), "cell", PORTS), "X0")
    assert "M=4" in words and "mult=4" in words


def test_single_transistor_keeps_mult_of_one():
    words = device(extract.tidy(magic_text(), "cell", PORTS), "X1")
    assert not any(word.startswith("mult=") for word in words)


def test_resistor_takes_the_generic_model_at_its_width():
    words = device(extract.tidy(magic_text(), "cell", PORTS), "X3")
    assert "sky130_fd_pr__res_high_po" in words
    assert "w=0.35" in words and "l=250.26" in words


def test_shorted_dummy_capacitor_dropped():
    netlist = extract.tidy(magic_text(), "cell", PORTS)
    assert "X4 " not in netlist and "X2 " in netlist


def test_capacitors_kept():
    netlist = extract.tidy(magic_text(), "cell", PORTS)
    assert "C0 IN a_10_20# 0.3f" in netlist and "C1 OUT VSS 12.5f" in netlist


def test_parallel_capacitors_merged_in_a_fixed_order():
    lines = ["X0 a b VSS sky130_fd_pr__res_high_po w=0.35 l=10",
             "C7 b a 2f", "C3 OUT VSS 0.5p", "C9 a b 1.5f", "C4 VSS OUT 0f"]
    merged = extract.merge_capacitors(lines)
    assert merged == ["X0 a b VSS sky130_fd_pr__res_high_po w=0.35 l=10",
                      "C0 OUT VSS 500f", "C1 a b 3.5f"]
    assert extract.merge_capacitors(lines[:1] + lines[:0:-1]) == merged


def test_unreadable_capacitance_fails():
    with pytest.raises(extract.ExtractError):
        extract.merge_capacitors(["C0 a b 2x"])


def test_missing_port_fails():
    with pytest.raises(extract.ExtractError):
        extract.tidy(magic_text(), "cell", PORTS + ["SU"])


def test_unknown_resistor_width_fails():
    text = magic_text().replace("res_high_po_0p35", "res_high_po_9p99")
    with pytest.raises(extract.ExtractError):
        extract.tidy(text, "cell", PORTS)


def test_garbled_line_fails():
    text = magic_text().replace("C1 IN a_10_20# 0.3f", "Q1 IN OUT VSS npn")
    with pytest.raises(extract.ExtractError):
        extract.tidy(text, "cell", PORTS)


def test_empty_netlist_fails():
    with pytest.raises(extract.ExtractError):
        extract.tidy(".subckt flat\n.ends\n", "cell", [])


# ----------------------------------------------------------------------------
# Series strips
# ----------------------------------------------------------------------------

def chain(count, tap=None):
    """count strips from A to B, a wiring capacitor at every join."""
    nodes = ["A"] + [f"n{index}" for index in range(1, count)] + ["B"]
    lines = [f"X{index} {nodes[index]} {nodes[index + 1]} VSS sky130_fd_pr__res_high_po w=0.35 l=250"
             for index in range(count)]
    lines += [f"C{index} {node} VSS 1f" for index, node in enumerate(nodes[1:-1])]
    if tap:
        lines.append(f"X99 {tap} G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    return lines


def sections(lines):
    return [line.split() for line in lines if "res_high_po" in line]


def test_eight_strips_make_two_sections():
    merged = extract.merge_strips(chain(8), ["A", "B"], 4)
    found = sections(merged)
    assert len(found) == 2
    assert all(words[-1] == "l=1000" for words in found)
    assert {words[1] for words in found} | {words[2] for words in found} == {"A", "n4", "B"}


def test_moved_capacitance_is_kept():
    merged = extract.merge_strips(chain(8), ["A", "B"], 4)
    capacitors = [line.split() for line in merged if line.startswith("C")]
    assert len(capacitors) == 7
    assert {words[1] for words in capacitors} <= {"A", "n4", "B"}


def test_join_with_a_transistor_is_kept():
    merged = extract.merge_strips(chain(8, tap="n2"), ["A", "B"], 4)
    ends = {node for words in sections(merged) for node in words[1:3]}
    assert "n2" in ends


def test_port_join_is_kept():
    merged = extract.merge_strips(chain(8), ["A", "B", "n3"], 4)
    ends = {node for words in sections(merged) for node in words[1:3]}
    assert "n3" in ends


# ----------------------------------------------------------------------------
# Junction area against the drawn diffusion
# ----------------------------------------------------------------------------

def nodes_text():
    with open(os.path.join(HERE, "cases", "magic_nodes_ext.txt")) as handle:
        return handle.read()


def test_shorted_dummy_transistor_dropped():
    netlist = extract.tidy(magic_text(), "cell", PORTS)
    assert "X5 " not in netlist and "X0 " in netlist and "X1 " in netlist


def test_drawn_diffusion_per_net():
    drawn = extract.drawn_diffusion(nodes_text())
    assert drawn["OUT"] == pytest.approx(7.25, abs=1e-3)
    assert drawn["VSS"] == pytest.approx(5.8, abs=1e-3)
    assert drawn["VDD"] == pytest.approx(1.45, abs=1e-3)
    assert drawn["IN"] == 0 and drawn["a_10_20#"] == 0


def test_label_alias_carries_the_area():
    assert extract.drawn_diffusion(nodes_text())["Y"] == pytest.approx(7.25, abs=1e-3)


def test_junction_area_counts_every_copy():
    areas = extract.junction_areas(extract.tidy(magic_text(), "cell", PORTS))
    assert areas["OUT"] == pytest.approx(5.8 + 1.45)
    assert areas["VSS"] == pytest.approx(5.8)


def test_extraction_within_the_drawn_diffusion_passes():
    netlist = extract.tidy(magic_text(), "cell", PORTS)
    extract.check_junctions(netlist, extract.drawn_diffusion(nodes_text()))


def test_kept_dummy_exceeds_the_drawn_diffusion():
    dummy = next(line for line in magic_text().split("\n") if line.startswith("X5 "))
    netlist = extract.tidy(magic_text(), "cell", PORTS) + dummy + "\n"
    with pytest.raises(extract.ExtractError, match="OUT"):
        extract.check_junctions(netlist, extract.drawn_diffusion(nodes_text()))


def test_net_without_drawn_diffusion_fails():
    netlist = extract.tidy(magic_text(), "cell", PORTS)
    drawn = extract.drawn_diffusion(nodes_text())
    del drawn["VDD"]
    with pytest.raises(extract.ExtractError, match="VDD"):
        extract.check_junctions(netlist, drawn)


@pytest.mark.parametrize("change", [("scale 1000 1 500000\n", ""),
                                    (" 400000 4000", " 400000"),
                                    ("232000", "2.3e5x")])
def test_garbled_node_records_fail(change):
    with pytest.raises(extract.ExtractError):
        extract.drawn_diffusion(nodes_text().replace(*change))


def test_diffusion_file_round_trip(tmp_path):
    drawn = extract.drawn_diffusion(nodes_text())
    path = tmp_path / "cell.diffusion"
    path.write_text(extract.write_diffusion(drawn))
    read = extract.read_diffusion(str(path))
    assert read["OUT"] == pytest.approx(7.25, abs=1e-3) and "IN" not in read
    path.write_text("OUT seven\n")
    with pytest.raises(extract.ExtractError):
        extract.read_diffusion(str(path))


# ----------------------------------------------------------------------------
# Extraction of the drawn core (make layout)
# ----------------------------------------------------------------------------

CORE = os.path.join(HERE, "..", "build", "extracted", "stage1")


def core():
    with open(CORE + ".spice") as handle:
        return handle.read(), extract.read_diffusion(CORE + ".diffusion")


def test_core_tails_carry_their_drawn_diffusion():
    netlist, drawn = core()
    areas = extract.junction_areas(netlist)
    for tail in ("xa1p_tail", "xa1n_tail"):
        assert drawn[tail] == pytest.approx(417.6, abs=0.1)
        assert 0 < areas[tail] <= drawn[tail] + extract.JUNCTION_SLACK_UM2


def test_core_within_its_drawn_diffusion():
    netlist, drawn = core()
    extract.check_junctions(netlist, drawn)


def test_core_has_no_shorted_transistor():
    netlist, _ = core()
    for line in netlist.split("\n"):
        words = line.split()
        if words and words[0].startswith("X") and "fet_" in line:
            assert len(set(words[1:4])) > 1, line
