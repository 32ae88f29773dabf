import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location("bank_post", Path(__file__).resolve().parent.parent / "benches" / "bank_post.py")
bank = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bank)

UNMERGED = """* two units of one bit
.subckt bank tp tn b0 vdd vss
X0 p0 b0 n0 vss sky130_fd_pr__nfet_01v8 ad=2.48 pd=16.62 as=1.32 ps=8.33 w=8 l=0.15
X1 p0 b0 n0 vss sky130_fd_pr__nfet_01v8 ad=2.48 pd=16.62 as=1.32 ps=8.33 w=8 l=0.15
X2 vdd b0 b0_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 tp p0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 tn n0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X5 p0 bias vss sky130_fd_pr__res_high_po_0p35 l=4.69
C0 tp vss 2.5f
C1 p0 n0 0.75f
C2 tn vss 2.5e-15
.ends
"""

MERGED = UNMERGED.replace(
    "X1 p0 b0 n0 vss sky130_fd_pr__nfet_01v8 ad=2.48 pd=16.62 as=1.32 ps=8.33 w=8 l=0.15\n", ""
).replace("w=8 l=0.15\n", "w=8 l=0.15 M=2\n", 1)


def write(folder, cell, merged=MERGED, unmerged=UNMERGED):
    target = folder / "build" / "merged"
    target.mkdir(parents=True)
    (target / f"{cell}.spice").write_text(merged)
    (target / f"{cell}.unmerged.spice").write_text(unmerged)


def figures(output):
    return {name: float(number) for name, number in (line.split(" = ") for line in output.splitlines())}


def test_values():
    assert bank.value("0.15332f") == pytest.approx(0.15332e-15)
    assert bank.value("2.5e-15") == pytest.approx(2.5e-15)
    assert bank.value("1.2p") == pytest.approx(1.2e-12)
    assert bank.value("3meg") == pytest.approx(3e6)


def test_known_netlists(tmp_path, monkeypatch, capsys):
    write(tmp_path, "bank")
    monkeypatch.chdir(tmp_path)
    assert bank.main(["bank_post.py", "bank"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["wiring_merged_ff"] == pytest.approx(5.75)
    assert result["wiring_unmerged_ff"] == pytest.approx(5.75)
    assert result["mos_merged"] == 2
    assert result["mos_unmerged"] == 3
    assert result["mos_units_merged"] == 3
    assert result["mos_units_unmerged"] == 3
    assert result["mims_merged"] == 2
    assert result["wiring_kept_pct"] == pytest.approx(100.0)


def test_lost_capacitance_shows(tmp_path, monkeypatch, capsys):
    write(tmp_path, "bank", merged=MERGED.replace("C1 p0 n0 0.75f\n", ""))
    monkeypatch.chdir(tmp_path)
    assert bank.main(["bank_post.py", "bank"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["wiring_merged_ff"] == pytest.approx(5.0)
    assert result["wiring_kept_pct"] == pytest.approx(100 * 5.0 / 5.75, abs=1e-3)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    write(tmp_path, "bank")
    (tmp_path / "build" / "merged" / "bank.unmerged.spice").unlink()
    monkeypatch.chdir(tmp_path)
    assert bank.main(["bank_post.py", "bank"]) != 0


def test_garbled_value_fails(tmp_path, monkeypatch):
    write(tmp_path, "bank", merged=MERGED.replace("0.75f", "0.7x5f"))
    monkeypatch.chdir(tmp_path)
    assert bank.main(["bank_post.py", "bank"]) != 0


def test_netlist_without_parasitics_fails(tmp_path, monkeypatch):
    bare = "\n".join(line for line in MERGED.splitlines() if not line.startswith("C"))
    write(tmp_path, "bank", merged=bare)
    monkeypatch.chdir(tmp_path)
    assert bank.main(["bank_post.py", "bank"]) != 0


def test_no_cell_given_fails():
    assert bank.main(["bank_post.py"]) != 0
