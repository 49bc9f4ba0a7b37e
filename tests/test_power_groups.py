"""Tests of the loss groups written for the converter benches."""

import re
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
    assert terms(let, "hs_channel") == [f"@n.xdut.xswitches.xmhs{cell}.nsg13_hv_nmos[ids]*abs(v(pvin) - v(sw))"
                                        for cell in (1, 2, 3)]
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


def evaluate(expression, values):
    """A let expression of the loss groups at one point, with each device current and node voltage given."""
    text = re.sub(r"@([a-z0-9_.]+)\[ids\]", lambda match: repr(values[match.group(1)]), expression)
    text = re.sub(r"v\(([a-z0-9_.]+)\)", lambda match: repr(values[match.group(1)]), text)
    return eval(text.replace(" ge ", " >= "), {"abs": abs})


def let_expression(let, name):
    prefix = f"let {name} = "
    lines = [line[len(prefix):] for line in let.splitlines() if line.startswith(prefix)]
    assert len(lines) == 1
    return lines[0]


HIGH_CELLS = {f"n.xdut.xswitches.xmhs{cell}.nsg13_hv_nmos": current for cell, current in ((1, 0.1), (2, 0.2), (3, 0.4))}
LOW = {"n.xdut.xswitches.xmls.nsg13_hv_nmos": 0.3}


def test_switch_currents_into_sw_sum_the_cells_with_the_right_sign(tmp_path):
    let, _ = generate(tmp_path)
    high, low = let_expression(let, "i_hs_sw"), let_expression(let, "i_ls_sw")
    # high side on, SW below PVIN: every cell carries current from PVIN into SW
    assert evaluate(high, HIGH_CELLS | {"pvin": 3.3, "sw": 3.2}) == pytest.approx(0.7)
    # SW above PVIN in the dead time: the cells conduct back into PVIN
    assert evaluate(high, HIGH_CELLS | {"pvin": 3.3, "sw": 3.5}) == pytest.approx(-0.7)
    # low side in reverse, SW below PGND: current flows from PGND into SW
    assert evaluate(low, LOW | {"sw": -0.1, "pgnd": 0.0}) == pytest.approx(0.3)
    assert evaluate(low, LOW | {"sw": 0.1, "pgnd": 0.0}) == pytest.approx(-0.3)


def test_channel_loss_sums_the_cells(tmp_path):
    let, _ = generate(tmp_path)
    loss = let_expression(let, "p_hs_channel")
    assert evaluate(loss, HIGH_CELLS | {"pvin": 3.3, "sw": 3.2}) == pytest.approx(0.07)
    assert evaluate(loss, HIGH_CELLS | {"pvin": 3.3, "sw": 3.5}) == pytest.approx(0.14)


def copy_case(tmp_path):
    folder = tmp_path / "ip"
    shutil.copytree(CASE, folder)
    return folder


def test_missing_switch_fails(tmp_path):
    folder = copy_case(tmp_path)
    text = (folder / "blocks.sp").read_text().replace("XMLS SW NG PGND PGND", "XMLX SW NG PGND PGND")
    (folder / "blocks.sp").write_text(text)
    assert generate(tmp_path, folder) is None


def test_cell_without_a_number_fails(tmp_path):
    folder = copy_case(tmp_path)
    text = (folder / "blocks.sp").read_text().replace("XMHS2 PVIN", "XMHSB PVIN")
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


def placed_on(tmp_path, board):
    (tmp_path / "board.sp").write_text(board)
    return power_groups.main(["--ip", str(CASE), "--board", str(tmp_path / "board.sp"), "--out", str(tmp_path)])


def test_board_may_place_the_ip_once_for_each_agnd(tmp_path):
    single = (CASE / "board.sp").read_text()
    assert placed_on(tmp_path, single) == 0
    let = (tmp_path / "losses_let.sp").read_text()
    both = ".if (agnd_wire > 0.5)\nXdut PVIN PGND AVIN AGND SW peak_window\n.else\n" \
           "Xdut PVIN PGND AVIN 0 SW peak_window\n.endif\n"
    assert placed_on(tmp_path, both) == 0
    assert (tmp_path / "losses_let.sp").read_text() == let


@pytest.mark.parametrize("board", ["* no placement\n",
                                   "Xdut PVIN PGND AVIN 0 SW peak_window\nXdut PVIN PGND AVIN 0 SW2 peak_window\n",
                                   "Xdut PVIN PGND AVIN 0 SW other_top\n"])
def test_board_that_places_the_ip_otherwise_fails(tmp_path, board):
    assert placed_on(tmp_path, board) == 1
