"""Tests of scripts/tnoise.py (the noise estimate's transient check) on the
cases in tests/cases/tnoise_*/ (tests/cases/make_tnoise_cases.py) and on
small netlists and spectra written here. A case that cannot be read with
confidence must be refused (TnoiseError or MeasureError), never read as a
figure or a zero. No simulator runs here."""
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import post_noise as pn  # noqa: E402
import sickle_meas as m  # noqa: E402
import tnoise as tn  # noqa: E402

NETLIST = """
* a two-level hierarchy, as spice/sickle.spice over the cells
.subckt amp VDD VSS INP INN OUT
XM1 D1 INN TL VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=4
+ ad=1.74 as=2.61
XM7 OUT NS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=60 nf=30
.ends amp
.subckt core VDD VSS X OUT INP
XA VDD VSS INP X OUT amp
.ends core
"""
TOP = """
XDUT vdd 0 x1 vout vcm core
"""


def case(*parts):
    return os.path.join(CASES, *parts)


def test_resolve_maps_ports_and_inner_nodes():
    defs, _ = tn.parse_netlist(NETLIST)
    _, top = tn.parse_netlist(TOP)
    nodes, model, params = tn.resolve("xdut.xa.xm1", top, defs)
    assert nodes == ["xdut.xa.d1", "x1", "xdut.xa.tl", "0"]
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert params == ["l=0.5", "w=12", "nf=4", "ad=1.74", "as=2.61"]
    nodes, _, _ = tn.resolve("xdut.xa.xm7", top, defs)
    assert nodes == ["vout", "xdut.xa.ns", "0", "0"]


def test_resolve_refuses_a_missing_instance():
    defs, _ = tn.parse_netlist(NETLIST)
    _, top = tn.parse_netlist(TOP)
    with pytest.raises(tn.TnoiseError, match="0 instances named xm9"):
        tn.resolve("xdut.xa.xm9", top, defs)


def test_choose_takes_thermal_leaves_to_the_share():
    p = {"m.xa.xm1.msky.id": 50.0, "m.xa.xm2.msky.1overf": 10.0,
         "m.xa.xm3.msky.id": 25.0, "r.xa.xr1.rbody_thermal": 6.0,
         "m.xa.xm4.msky.id": 5.0, "m.xa.xm5.msky.id": 4.0}
    chosen, skipped, share = tn.choose(p)
    assert chosen == ["m.xa.xm1.msky.id", "m.xa.xm3.msky.id",
                      "m.xa.xm4.msky.id"]
    assert skipped == ["m.xa.xm2.msky.1overf", "r.xa.xr1.rbody_thermal"]
    assert share == pytest.approx(0.80)


def test_choose_refuses_a_share_out_of_reach():
    p = {"m.xa.xm1.msky.id": 10.0, "m.xa.xm2.msky.1overf": 90.0}
    with pytest.raises(tn.TnoiseError, match="never reach"):
        tn.choose(p)


def test_weighted_estimate_of_one_is_the_estimate(tmp_path):
    d = tmp_path / "run"
    shutil.copytree(case("noise_white"), d)
    want = pn.estimate(str(d))["power"]
    got = tn.weighted_estimate(str(d), lambda f: np.ones_like(f),
                               str(tmp_path / "w"))
    assert set(got) == set(want)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-9)


def test_weighted_estimate_of_a_pole_under_sinc2(tmp_path):
    """noise_white's AZ-only source (the switch xs1.xmn) has a pole at
    1 MHz: under a TS of 50 ns (first null at 20 MHz) its power keeps the
    share int sinc^2(pi f TS) / (1 + (f/fc)^2) df / int 1 / (1 + (f/fc)^2)
    df, here summed on a fine grid."""
    d = tmp_path / "run"
    shutil.copytree(case("noise_white"), d)
    ts = 50e-9
    base = pn.estimate(str(d))["power"]
    got = tn.weighted_estimate(str(d), tn.sinc2_weight(ts),
                               str(tmp_path / "w"))
    key = "m.xs1.xmn.msky130_fd_pr__nfet_01v8_lvt.id"
    f = np.arange(10.0, 1e11, 1e3)
    x = np.pi * f * ts
    lor = 1 / (1 + (f / 1e6) ** 2)
    want = np.trapezoid(lor * (np.sin(x) / x) ** 2, f) / np.trapezoid(lor, f)
    assert got[key] / base[key] == pytest.approx(want, rel=0.01)


def test_held_spread_is_read_after_the_start_up():
    held, e = tn.held_spread(case("tnoise_held", "tnoise.txt"), 11)
    assert len(held) == 11
    assert held[0] == pytest.approx(0.9 - 400e-6, abs=1e-9)
    assert np.std(e, ddof=1) == pytest.approx(100e-6 * math.sqrt(12 / 11),
                                              rel=1e-6)


def test_held_spread_refuses_a_short_run():
    with pytest.raises(tn.TnoiseError, match="10 frames after start-up"):
        tn.held_spread(case("tnoise_held_short", "tnoise.txt"), 11)


def test_density_of_a_white_leaf():
    sid = tn.read_density(case("tnoise_dens", "tn_az_1.txt"), "xti1.")
    assert sid == pytest.approx(3.5e-12 ** 2, rel=1e-6)


def test_density_not_white_is_refused():
    with pytest.raises(tn.TnoiseError, match="not white"):
        tn.read_density(case("tnoise_dens", "tn_az_2.txt"), "xti2.")


def test_ops_are_read_and_the_copies_match():
    ops = tn.read_ops(case("tnoise_ops", "run.log"), 2)
    assert ops[("az", 1)]["gm_stage"] == pytest.approx(0.000463002)
    for key, op in ops.items():
        tn.check_copy(op, str(key))


def test_a_copy_off_its_device_is_refused():
    op = tn.read_ops(case("tnoise_ops", "run.log"), 2)[("az", 1)]
    op = dict(op, id_copy=op["id_stage"] * 1.01)
    with pytest.raises(tn.TnoiseError, match="copy's id"):
        tn.check_copy(op, "xm2")


def test_garbled_ops_are_refused():
    with pytest.raises(tn.TnoiseError, match="unparsed line"):
        tn.read_ops(case("tnoise_ops_garbled", "run.log"), 2)


SOURCES = [dict(sigma=1e-7, path="a"), dict(sigma=2e-7, path="b")]


def test_sources_alone_are_accepted():
    n, sd = tn.check_sources(case("tnoise_src", "tnoise_src.txt"), SOURCES,
                             0.5e-9)
    assert n > 900
    assert np.all(np.abs(sd - 1) < 0.05)


def test_a_stuck_source_is_refused():
    """A current source's trrandom in ngspice 45 keeps its second value."""
    with pytest.raises(tn.TnoiseError, match="spread over SIGMA|every TS"):
        tn.check_sources(case("tnoise_src_stuck", "tnoise_src.txt"), SOURCES,
                         0.5e-9)


NODE_SOURCES = [dict(sign=1, path="xcore.xa.xm2"),
                dict(sign=-1, path="xcore.xs3.xmp")]


def test_nodes_carry_the_devices_voltages():
    got = tn.check_nodes(case("tnoise_nodes", "run.log"), NODE_SOURCES)
    assert sorted(got) == [1, 2]


def test_a_wrong_node_is_refused():
    with pytest.raises(tn.TnoiseError, match="wrong nodes"):
        tn.check_nodes(case("tnoise_nodes_wrong", "run.log"), NODE_SOURCES)


def test_sinc2_weight():
    w = tn.sinc2_weight(1e-9)
    f = np.array([0.0, 1e6, 5e8, 3e9])
    v = w(f)
    assert v[0] == pytest.approx(1.0)
    assert v[1] == pytest.approx(1.0, abs=1e-5)
    assert v[2] == pytest.approx((2 / math.pi) ** 2, rel=1e-9)
    assert v[3] == pytest.approx(0.5 / (3 * math.pi) ** 2, rel=1e-9)


def test_missing_table_is_an_error_not_a_zero():
    with pytest.raises(m.MeasureError, match="no data file"):
        tn.held_spread(case("tnoise_held", "nothing.txt"), 11)
