from pathlib import Path

import pytest

from layout import merge

CASES = Path(__file__).parent / "cases"


def merged(name):
    header, transistors, others, capacitors = merge.read_netlist((CASES / name).read_text())
    devices, dropped = merge.merge(transistors)
    return {(d["gate"], d["w"], d["l"]): d for d in devices}, dropped, others, capacitors


@pytest.mark.parametrize("name", ["merge_parallel.spice", "merge_parallel_reordered.spice"])
def test_parallel_copies_written_once(name):
    devices, dropped, others, capacitors = merged(name)
    assert dropped == 2
    assert len(devices) == 5
    stack = devices[("BIAS", 4.0, 20.0)]
    assert (stack["m"], stack["mult"], stack["copies"]) == (3, 3, 3)
    assert {stack["drain"], stack["source"]} == {"mid", "VSS"}

    # the junctions of the three copies, one of them drawn the other way round, on their own nets
    side = "ad" if stack["drain"] == "VSS" else "as"
    other = "as" if side == "ad" else "ad"
    assert 3 * stack["junctions"][side] == pytest.approx(0.58 * 3)
    assert 3 * stack["junctions"][other] == pytest.approx(1.16 + 1.16 + 0.58)
    assert devices[("BIAS", 1.0, 1.0)]["m"] == 1 and devices[("BIAS", 2.0, 1.0)]["m"] == 1


def test_gate_on_supply_kept_when_it_conducts():
    devices, _, _, _ = merged("merge_parallel.spice")
    passing = devices[("VDD", 1.0, 20.0)]
    assert {passing["drain"], passing["source"]} == {"IN", "OUT"}


def test_capacitors_and_mim_kept(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge.main([str(CASES / "merge_parallel.spice"), str(output)]) == 0
    text = output.read_text()
    assert text.splitlines()[1] == ".subckt core VDD VSS VSUB IN OUT BIAS"
    assert text.splitlines()[-1] == ".ends core"
    assert "X8 IN OUT sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4" in text
    assert [line for line in text.splitlines() if line.startswith("C")] == [
        "C0 IN OUT 1.0e-14", "C1 IN VSUB 4.0e-15", "C2 mid VSS 2.5e-16"]
    assert " m=3 mult=3" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == 6


def test_merged_output_reads_back(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge.main([str(CASES / "merge_parallel.spice"), str(output)]) == 0
    again = tmp_path / "again.spice"
    assert merge.main([str(output), str(again)]) == 0
    assert again.read_text().splitlines()[2:] == output.read_text().splitlines()[2:]


@pytest.mark.parametrize("name", ["merge_garbled_capacitor.spice", "merge_truncated.spice",
                                  "merge_three_terminals.spice", "merge_unknown_element.spice",
                                  "merge_no_width.spice", "missing.spice"])
def test_bad_input_fails(name, tmp_path):
    output = tmp_path / "merged.spice"
    assert merge.main([str(CASES / name), str(output)]) == 1
    assert not output.exists()


def test_empty_input_raises():
    with pytest.raises(merge.NetlistError):
        merge.read_netlist("")
    with pytest.raises(merge.NetlistError):
        merge.read_netlist(".subckt core A B\n.ends core\n")


@pytest.mark.parametrize("text, value", [("8", 8.0), ("0.145", 0.145), ("1.0131k", 1013.1), ("2.5e-3", 2.5e-3),
                                         ("3f", 3e-15), ("1.2MEG", 1.2e6), ("-4u", -4e-6), (".5", 0.5)])
def test_numbers_with_scale_suffixes(text, value):
    assert merge.number(text, "here") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k", "1.2.3", "1kk", "nan", "inf", "1x", "w=2"])
def test_garbled_numbers_fail(text):
    with pytest.raises(merge.NetlistError):
        merge.number(text, "here")
