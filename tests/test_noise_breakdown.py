import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import noise_breakdown as nb  # noqa: E402


def write(tmp_path, lines, name="noise.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def noise_file(tmp_path, input_device, buffer_unit, name="noise.txt"):
    """Two devices with their sub-generators, total from their powers."""
    total = math.sqrt(input_device ** 2 + buffer_unit ** 2)
    return write(tmp_path, [
        "inoise_total = 1.0e-05",
        f"onoise_total = {total:.10e}",
        f"onoise_total_q.xdut.xcore.xc77.xqin1.qnpn13g2 = {input_device:.10e}",
        f"onoise_total_q.xdut.xcore.xc77.xqin1.qnpn13g2_rb = {input_device / 2:.10e}",
        f"onoise_total_q.xdut.xcore.xc77.xqin1.qnpn13g2_ic = {input_device / 2:.10e}",
        f"onoise_total_q.xdut.xbuffer.xqout3.qnpn13g2 = {buffer_unit:.10e}",
        f"onoise_total_q.xdut.xbuffer.xqout3.qnpn13g2_ic = {buffer_unit:.10e}",
        "onoise_total_n.xdut.xbuffer.xrcol.nr1_body thermal noise = 0.0",
    ], name)


def test_known_shares(tmp_path):
    shares = nb.breakdown(*nb.read_totals(noise_file(tmp_path, 3e-5, 1e-5)))
    assert shares["input device"] == pytest.approx(0.9, abs=1e-6)
    assert shares["buffer units"] == pytest.approx(0.1, abs=1e-6)
    assert shares["input cascode"] == 0.0


def test_unequal_values_in_both_orders(tmp_path):
    first = nb.breakdown(*nb.read_totals(noise_file(tmp_path, 1e-5, 3e-5, "a.txt")))
    second = nb.breakdown(*nb.read_totals(noise_file(tmp_path, 3e-5, 1e-5, "b.txt")))
    assert first["buffer units"] == pytest.approx(0.9, abs=1e-6)
    assert second["buffer units"] == pytest.approx(0.1, abs=1e-6)


def test_groups_of_the_path():
    assert nb.group_of("q.xdut.xcore.xc77.xqcas12.qnpn13g2") == "input cascode"
    assert nb.group_of("r.xdut.xlg77.rseries") == "coils"
    assert nb.group_of("n.xdut.xload.xr_mid.nr1") == "load shunts"
    assert nb.group_of("q.xdut.xbuffer.xqcas2.qnpn13g2") == "buffer cascode"
    assert nb.group_of("n.xdut.xcore.xs77.xmhold.nsg13_hv_nmos") == "base feed and bias switch"
    assert nb.group_of("q.xdut.xcore.xc24.xqin1.qnpn13g2") == "idle 24 GHz path"
    assert nb.group_of("n.xdut.xbias.xmp1.nsg13_hv_pmos") == nb.OTHER


def test_contributions_that_do_not_add_up_fail(tmp_path):
    path = write(tmp_path, [
        "onoise_total = 1.0e-04",
        "onoise_total_q.xdut.xcore.xc77.xqin1.qnpn13g2 = 5.0e-05",
    ])
    with pytest.raises(nb.BreakdownError):
        nb.breakdown(*nb.read_totals(path))


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(nb.BreakdownError):
        nb.read_totals(str(tmp_path / "absent.txt"))
    with pytest.raises(nb.BreakdownError):
        nb.read_totals(write(tmp_path, ["onoise_total = 1e-4", "onoise_total_q.x = abc"]))
    with pytest.raises(nb.BreakdownError):
        nb.read_totals(write(tmp_path, ["onoise_total_q.x = 1e-5"], "no_total.txt"))
    assert nb.main([str(tmp_path / "absent.txt")]) == 1


def test_extracted_devices_grouped_by_terminals(tmp_path):
    netlist = write(tmp_path, [
        ".subckt cascode24 out mid in emit bias vcc gnd",
        "X3 mid in emit gnd npn13g2 nx=1",
        ".ends",
        ".subckt cascode77 out mid in emit bias vcc gnd",
        "X3 out vcc mid gnd npn13g2 nx=1",
        "X7 mid in emit gnd npn13g2 nx=1",
        "X8 bias refbase gnd gnd npn13g2 nx=1",
        ".ends",
        ".subckt output_buffer in col rtop match out mid pbias vcc gnd",
        "X2 col vcc mid gnd npn13g2 nx=1",
        "X5 mid base emit gnd npn13g2 nx=1",
        "X9 rbias rbase remit gnd npn13g2 nx=1",
        "X12 base rbias gnd rppd l=3.62u w=1u",
        ".ends",
    ], "cells.spice")
    roles = nb.core_roles(netlist)
    assert nb.group_of("q.xdut.xcore.xc77.x7.qnpn13g2", roles) == "input device"
    assert nb.group_of("q.xdut.xcore.xc77.x3.qnpn13g2", roles) == "input cascode"
    assert nb.group_of("q.xdut.xcore.xc24.x3.qnpn13g2", roles) == "idle 24 GHz path"
    assert nb.group_of("q.xdut.xcore.xc77.x8.qnpn13g2", roles) == "base feed and bias switch"
    assert nb.group_of("q.xdut.xbuffer.x5.qnpn13g2", roles) == "buffer units"
    assert nb.group_of("q.xdut.xbuffer.x2.qnpn13g2", roles) == "buffer cascode"
    assert nb.group_of("q.xdut.xbuffer.x9.qnpn13g2", roles) == "buffer bias and match"
    assert nb.group_of("n.xdut.xbuffer.x12.nr1", roles) == "buffer bias and match"


def test_netlist_without_the_input_device_fails(tmp_path):
    netlist = write(tmp_path, [".subckt cascode77 out mid in emit bias vcc gnd", ".ends"], "cells.spice")
    with pytest.raises(nb.BreakdownError):
        nb.core_roles(netlist)
