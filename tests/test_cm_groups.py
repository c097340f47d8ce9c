import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cm_groups  # noqa: E402
from cm_groups import GroupError, kit_device, rewrite, sample_values  # noqa: E402

NETLIST = """\
.subckt cotar_cmfb vdd vss outp outn
* HALF LOADS
xlo outsum outgate outdeg rail sg13_lv_pmos w=8u l=0.5u ng=1 ; output half
xro rail outdeg vss rppd w=1u l=37u b=0 ; 10 kohm
xd1 outsum outp s1 vss sg13_lv_nmos w=80u l=2u ng=2
xc1 s1 vss cap_cmim w=8.2u l=8.2u
xsub a b cotar_auxn
cw1 rail vss 10f
.ends cotar_cmfb
"""


def devices(text):
    return {kit_device(line): line for line in text.splitlines() if kit_device(line)}


def test_kit_device_names_only_kit_instances():
    found = devices(NETLIST)
    assert sorted(found) == ["xc1", "xd1", "xlo", "xro"]


def test_rewrite_quiets_every_device_outside_the_group(monkeypatch):
    monkeypatch.setattr(cm_groups, "GROUPS", {"loads": ["cotar_cmfb.xlo", "cotar_cmfb.xro"]})
    text, kept = rewrite(NETLIST, "cotar_cmfb", "loads")
    found = devices(text)
    assert kept == 2
    assert "mm_ok" not in found["xlo"] and "mm_ok" not in found["xro"]
    assert found["xd1"].endswith(" mm_ok=0")
    assert found["xc1"].endswith(" mm_ok=0")
    assert found["xlo"].endswith("; output half")


def test_rest_keeps_only_devices_no_group_names(monkeypatch):
    monkeypatch.setattr(cm_groups, "GROUPS", {"loads": ["cotar_cmfb.xlo", "cotar_cmfb.xro"]})
    text, kept = rewrite(NETLIST, "cotar_cmfb", "rest")
    found = devices(text)
    assert kept == 2
    assert "mm_ok" not in found["xd1"] and "mm_ok" not in found["xc1"]
    assert "mm_ok=0 ; output half" in found["xlo"]


def test_group_that_names_nothing_fails(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    for cell in cm_groups.CELLS:
        (tmp_path / "cells" / f"{cell}.spice").write_text(NETLIST.replace("cotar_cmfb", cell))
    (tmp_path / "benches" / "stage.spice").write_text("")
    (tmp_path / "benches" / "swing.spice").write_text(".include benches/stage.spice\n")
    monkeypatch.setattr(cm_groups, "ROOT", tmp_path)
    monkeypatch.setattr(cm_groups, "GROUPS", {"typo": ["cotar_cmfb.xlq"]})
    with pytest.raises(GroupError, match="names no kit device"):
        cm_groups.prepare("typo")


def write_logs(tmp_path, values, corner="tt"):
    for index, value in enumerate(values, start=1):
        folder = tmp_path / "out" / "spec" / "swing" / f"{corner}_vdd_1.08_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"const.upper = 5e-01\n{cm_groups.FIGURE} = {value}\n")


def test_sample_values_and_their_sigma(tmp_path, monkeypatch):
    monkeypatch.setattr(cm_groups, "ROOT", tmp_path)
    monkeypatch.setattr(cm_groups, "SAMPLES", 3)
    write_logs(tmp_path, ["4.0e+00", "-2.0e+00", "1.0e+00"])
    values = sample_values(Path("out"), "tt")
    assert values == [4.0, -2.0, 1.0]
    assert statistics.stdev(values) == pytest.approx(3.0, abs=1e-12)
    assert statistics.stdev(values[::-1]) == statistics.stdev(values)


def test_missing_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cm_groups, "ROOT", tmp_path)
    monkeypatch.setattr(cm_groups, "SAMPLES", 3)
    write_logs(tmp_path, ["1.0", "2.0"])
    with pytest.raises(GroupError, match="sample_3"):
        sample_values(Path("out"), "tt")


def test_garbled_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cm_groups, "ROOT", tmp_path)
    monkeypatch.setattr(cm_groups, "SAMPLES", 1)
    folder = tmp_path / "out" / "spec" / "swing" / "tt_vdd_1.08_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"{cm_groups.FIGURE} = 1.0\n{cm_groups.FIGURE} = 2.0\n")
    with pytest.raises(GroupError, match="no single"):
        sample_values(Path("out"), "tt")
