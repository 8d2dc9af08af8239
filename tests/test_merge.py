from pathlib import Path

import numpy as np
import pytest

from kresta import capture, netlist, spice

CASE = Path(__file__).resolve().parent / "cases/parallel_pair.sp"


# A missing simulator or kit fails these tests rather than passing them unrun.
@pytest.fixture
def simulator():
    spice.check_simulator()


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.check_simulator()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(spice, "PDK", tmp_path / "nokit")
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.check_simulator()


BENCH = """kresta parallel merge check
.include header.spice
.include cells.spice
Vcc vcc 0 2.5
Vbn vbn 0 0.92
Vip ip 0 pulse(1.6 1.8 100p 20p 20p 180p 400p)
Vin in 0 pulse(1.8 1.6 100p 20p 20p 180p 400p)
Rip ip inp 50
Rin in inn 50
X1 inp inn outp outn vcc 0 vbn two_pairs
.save v(outp) v(outn) v(x1.mp) v(x1.mn)
.control
op
print v(outp) v(outn) v(x1.mp) v(x1.mn) > op.txt
tran 1p 1n 0 2p
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(outp) v(outn) v(x1.mp) v(x1.mn)
.endc
.end
"""


def test_duplicates_join_with_summed_m():
    merged, removed = netlist.merge_parallel(CASE.read_text(), spice.corner_header("typical"))
    lines = [line for line in merged.splitlines() if line.startswith("X")]
    assert removed == 7
    assert "XQpa outn inp tail vss npn13G2 Nx=1 m=3" in lines
    assert "XQt1 tail vbn te vss npn13G2 Nx=2 m=2" in lines
    assert "XRlp vcc outp vss rppd w=1e-6 l=4.37e-6 m=2" in lines
    # subcircuit calls and unequal devices stay as they are
    assert "Xa inp inn mp mn vcc vss vbn parallel_pair" in lines
    assert "XRt te vss vss rppd w=2e-6 l=1.5e-6" in lines


def test_m_given_as_expression_or_number_adds():
    text = (".subckt s a b vss\nXQ1 a b vss vss npn13G2 Nx=1 m={k}\nXQ2 a b vss vss npn13G2 Nx=1 m=2\n"
            "XQ3 a b vss vss npn13G2 Nx=2\n.ends\n")
    merged, removed = netlist.merge_parallel(text, "")
    assert removed == 1
    assert "XQ1 a b vss vss npn13G2 Nx=1 m={(k)+(2)}" in merged
    assert "XQ3 a b vss vss npn13G2 Nx=2" in merged


def test_merge_refuses_a_mismatch_library():
    header = spice.corner_header("typical").replace("hbt_typ", "hbt_typ_mismatch")
    with pytest.raises(ValueError, match="mismatch"):
        netlist.merge_parallel(CASE.read_text(), header)
    with pytest.raises(ValueError, match="mismatch"):
        netlist.merge_parallel(CASE.read_text(), ".param mc_mm_switch=1\n")


def assert_same_response(tmp_path, bench, plain, reduced):
    """Operating point and transient of the two cell texts agree within 0.1 mV."""
    header = spice.corner_header("typical")
    results = []
    for name, cells in (("plain", plain), ("reduced", reduced)):
        folder = spice.prepare(tmp_path / name)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(cells)
        log = spice.run(bench, folder, "bench")
        op = [float(line.split("=")[1]) for line in (folder / "op.txt").read_text().splitlines() if "=" in line]
        assert len(op) == 4, log[-500:]
        times, vectors = capture.read_wrdata(folder / "tran.txt")
        results.append((np.array(op), times, vectors))
    (op_a, times_a, wave_a), (op_b, times_b, wave_b) = results
    assert np.max(np.abs(op_a - op_b)) < 1e-4
    assert np.ptp(wave_a["v(outp)"] - wave_a["v(outn)"]) > 0.1
    for name in wave_a:
        other = np.interp(times_a, times_b, wave_b[name])
        assert np.max(np.abs(wave_a[name] - other)) < 1e-4, name


def test_merged_netlist_gives_the_same_operating_point_and_transient(simulator, tmp_path):
    merged = netlist.merge_parallel(CASE.read_text(), spice.corner_header("typical"))[0]
    assert_same_response(tmp_path, BENCH, CASE.read_text(), merged)


BRANCHES = Path(__file__).resolve().parent / "cases/tail_branches.sp"


def test_identical_tail_branches_join_and_merge():
    joined, nets = netlist.join_parallel_branches(BRANCHES.read_text(), spice.corner_header("typical"))
    merged, removed = netlist.merge_parallel(joined, spice.corner_header("typical"))
    lines = [line for line in merged.splitlines() if line.startswith("X")]
    assert nets == 2
    assert "XQt1 tail vbn te1 vss npn13G2 Nx=1 m=3" in lines
    assert "XRt1 te1 vss vss rppd w=1e-6 l=1.5e-6 m=3" in lines
    # a unit on a wider resistor, a branch whose net carries a wire load and branches on
    # different collectors stay apart
    assert "XQt4 tail vbn te4 vss npn13G2 Nx=1" in lines
    assert "XQs1 outp vbn se vss npn13G2 Nx=1" in lines
    assert "XQs2 outn vbn se2 vss npn13G2 Nx=1" in lines
    assert removed == 4


def test_nets_named_by_a_source_or_an_expression_stay_apart():
    text = (".subckt s a b vss\n"
            "XQ1 a b e1 vss npn13G2 Nx=1\nXR1 e1 vss vss rppd w=1e-6 l=1.5e-6\n"
            "XQ2 a b e2 vss npn13G2 Nx=1\nXR2 e2 vss vss rppd w=1e-6 l=1.5e-6\n"
            "XQ3 a b e3 vss npn13G2 Nx=1\nXR3 e3 vss vss rppd w=1e-6 l=1.5e-6\n"
            "Bsense s vss v=v(a)-v(e2)\n"
            "E1 t vss e3 vss 1\n"
            ".ends\n")
    joined, nets = netlist.join_parallel_branches(text, "")
    assert nets == 0
    assert "XQ2 a b e2 vss" in joined and "XQ3 a b e3 vss" in joined


def test_branch_join_refuses_a_mismatch_library():
    with pytest.raises(ValueError, match="mismatch"):
        netlist.join_parallel_branches(BRANCHES.read_text(), ".param mc_mm_switch=1\n")


def test_joined_branches_give_the_same_operating_point_and_transient(simulator, tmp_path):
    header = spice.corner_header("typical")
    joined = netlist.merge_parallel(netlist.join_parallel_branches(BRANCHES.read_text(), header)[0], header)[0]
    assert_same_response(tmp_path, BENCH.replace("two_pairs", "two_branch_pairs"), BRANCHES.read_text(), joined)


EXTRACTED_BRANCHES = Path(__file__).resolve().parent / "cases/extracted_branches.sp"


def test_branches_with_equal_capacitors_join_and_their_capacitors_add():
    header = spice.corner_header("typical")
    joined, nets = netlist.join_parallel_branches(EXTRACTED_BRANCHES.read_text(), header)
    merged, removed = netlist.merge_parallel(joined, header)
    lines = merged.splitlines()
    assert nets == 2
    assert "XQt1 tail vbn te1 vss npn13G2 Nx=1 m=3" in lines
    assert "XRt1 te1 vss vss rppd w=1e-6 l=1.5e-6 m=3" in lines
    assert "C0 te1 vss 9.3e-16" in lines
    # parallel capacitors of any value add
    assert "C3 tail vss 2e-15" in lines
    assert "C5 outp outn 0.42f" in lines
    # a capacitor of another value, or one between two branches, keeps the branches apart
    assert "XQs1 outp vbn se1 vss npn13G2 Nx=1" in lines
    assert "XQs2 outp vbn se2 vss npn13G2 Nx=1" in lines
    assert "XQs3 outn vbn se3 vss npn13G2 Nx=1" in lines
    assert "XQs4 outn vbn se4 vss npn13G2 Nx=1" in lines
    assert removed == 2 + 2 + 2 + 1


def test_a_capacitor_left_on_one_node_is_dropped():
    text = ".subckt s a b vss\nC1 a a 1f\nC2 a b 2f\nC3 b a 3f\n.ends\n"
    merged, removed = netlist.merge_parallel(text, "")
    assert removed == 2
    assert "C2 a b 5e-15" in merged.splitlines()
    assert "C1" not in merged and "C3" not in merged


def test_spice_numbers():
    assert netlist.spice_number("0.31fF") == pytest.approx(0.31e-15)
    assert netlist.spice_number("2e-15") == pytest.approx(2e-15)
    assert netlist.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert netlist.spice_number("2Meg") == pytest.approx(2e6)
    assert netlist.spice_number("3m") == pytest.approx(3e-3)
    for text in ("{cw}", "1f*2", "", "f1"):
        assert netlist.spice_number(text) is None
    assert netlist.capacitor_parts("C1 a b {cw}".split()) is None
    assert netlist.capacitor_parts("C1 a b 1f m=2".split()) is None


def test_joined_extracted_branches_give_the_same_operating_point_and_transient(simulator, tmp_path):
    header = spice.corner_header("typical")
    text = EXTRACTED_BRANCHES.read_text()
    joined = netlist.merge_parallel(netlist.join_parallel_branches(text, header)[0], header)[0]
    assert_same_response(tmp_path, BENCH.replace("two_pairs", "two_extracted_pairs"), text, joined)


# EXTRACTED FRONT END
EXTRACTED = """.subckt rx_frontend inp inn vcc vss vbn
X0 ctln inp emitp vss npn13g2 nx=1
X1 ctln inp emitp vss npn13g2 nx=1
X2 degp vbn emitter_a vss npn13g2 nx=1
X3 emitter_a vss vss rppd l=1.5u w=1u b=0
X4 degp vbn emitter_b vss npn13g2 nx=1
X5 emitter_b vss vss rppd l=1.5u w=1u b=0
C0 emitter_a vss 0.41f
C1 emitter_b vss 0.43f
C2 inp vss 3.2f
.ends rx_frontend
"""


def test_extracted_units_merge_but_tails_with_their_own_capacitors_stay_apart():
    joined, nets = netlist.join_parallel_branches(EXTRACTED, "")
    merged, removed = netlist.merge_parallel(joined, "")
    assert nets == 0
    assert removed == 1
    assert "X0 ctln inp emitp vss npn13g2 nx=1 m=2" in merged
    assert "X2 degp vbn emitter_a vss npn13g2 nx=1" in merged
    assert "X4 degp vbn emitter_b vss npn13g2 nx=1" in merged


def test_extracted_tails_join_without_their_capacitors():
    bare = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("C"))
    joined, nets = netlist.join_parallel_branches(bare, "")
    merged, removed = netlist.merge_parallel(joined, "")
    assert nets == 1
    assert removed == 3


def test_mismatch_header_draws_hbt_and_resistor_mismatch():
    header = spice.corner_header("cold", mismatch=True)
    assert "hbt_wcs_mismatch" in header and "res_wcs_mismatch" in header
    assert netlist.loads_mismatch(header)
    assert not netlist.loads_mismatch(spice.corner_header("cold"))
