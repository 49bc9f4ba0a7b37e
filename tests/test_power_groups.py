"""Tests of the loss groups written for the converter benches."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_groups  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "power_stage"


def generate(tmp_path, ip=CASE):
    status = power_groups.main(["--ip", str(ip), "--board", str(CASE / "board.sp"), "--out", str(tmp_path)])
    if status:
        return None
    return (tmp_path / "losses_let.sp").read_text(), (tmp_path / "losses_save.sp").read_text()


def terms(let, group):
    prefix = f"let p_{group} = "
    lines = [line[len(prefix):] for line in let.splitlines() if line.startswith(prefix)]
    assert len(lines) == 1
    return [] if lines[0] == "0*time" else lines[0].split(" + ")


def test_each_device_in_its_group(tmp_path):
    let, save = generate(tmp_path)
    # switches by what they dissipate, the rest by what they draw from PVIN or BOOT
    assert terms(let, "hs_channel") == ["@n.xdut.xswitches.xmhs.nsg13_hv_nmos[ids]*abs(v(pvin) - v(sw))"]
    assert terms(let, "ls_channel") == ["@n.xdut.xswitches.xmls.nsg13_hv_nmos[ids]*abs(v(sw) - v(pgnd))"]
    assert terms(let, "gate_drive") == ["@n.xdut.xdriver.xmup.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd))",
                                        "@n.xdut.xdriver.xmstack.nsg13_hv_pmos[ids]*(v(xdut.boot) - v(sw))"]
    assert terms(let, "driver") == ["@n.xdut.xdriver.xmtaper.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd))"]
    assert terms(let, "boot_supply") == ["@n.xdut.xdriver.xmboot.nsg13_hv_pmos[ids]*abs(v(xdut.boot) - v(pvin))"]
    assert terms(let, "pump") == ["@n.xdut.xpump.xmb4.nsg13_hv_pmos[ids]*(v(pvin) - v(pgnd))"]
    assert terms(let, "decoupling") == ["@r.xdut.xswitches.xcd.r1[i]*(v(pvin) - v(pgnd))"]
    assert "@n.xdut.xdriver.xmup.nsg13_hv_pmos[ids]" in save


def test_pull_downs_are_not_counted_twice(tmp_path):
    let, save = generate(tmp_path)
    # the charge that a pull-up draws is lost in the pull-down, which is not counted again
    assert "xmdown" not in let + save
    assert "xmseries" not in let + save


def test_avin_domain_left_out(tmp_path):
    let, save = generate(tmp_path)
    assert "xmlogic" not in let + save
    assert "xmb0" not in let + save


def test_switch_currents_into_sw_have_the_right_sign(tmp_path):
    let, _ = generate(tmp_path)
    # the high side's drain is PVIN, so its channel current flows into SW; the low side's drain is SW
    assert "let i_hs_sw = @n.xdut.xswitches.xmhs.nsg13_hv_nmos[ids]*(2*((v(pvin) - v(sw)) ge 0) - 1)" in let
    assert "let i_ls_sw = -@n.xdut.xswitches.xmls.nsg13_hv_nmos[ids]*(2*((v(sw) - v(pgnd)) ge 0) - 1)" in let


def copy_case(tmp_path):
    folder = tmp_path / "ip"
    shutil.copytree(CASE, folder)
    return folder


def test_missing_switch_fails(tmp_path):
    folder = copy_case(tmp_path)
    text = (folder / "blocks.sp").read_text().replace("XMLS SW NG PGND PGND", "XMLX SW NG PGND PGND")
    (folder / "blocks.sp").write_text(text)
    assert generate(tmp_path, folder) is None


def test_wrong_port_count_fails(tmp_path):
    folder = copy_case(tmp_path)
    text = (folder / "peak_window.sp").read_text().replace("Xswitches HG NG SW PVIN PGND", "Xswitches HG NG SW PVIN")
    (folder / "peak_window.sp").write_text(text)
    assert generate(tmp_path, folder) is None


def test_missing_folder_fails(tmp_path):
    assert generate(tmp_path, tmp_path / "nothing") is None


def test_committed_groups_match_the_netlists(tmp_path):
    root = Path(__file__).resolve().parents[1]
    assert power_groups.main(["--ip", str(root / "ip"), "--board", str(root / "benches" / "board.sp"),
                              "--out", str(tmp_path)]) == 0
    for name in ("losses_save.sp", "losses_let.sp"):
        assert (tmp_path / name).read_text() == (root / "benches" / name).read_text(), f"make losses: {name} is stale"
