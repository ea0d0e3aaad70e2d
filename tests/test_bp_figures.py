import math

import numpy as np
import pytest

from benches.noise import output_node
from benches.spice import Fixture, SimulationError, magnitude_db


class Table:
    """Stands in for the fixture's ngspice session: returns one wrdata table."""

    def __init__(self, data):
        self.data = np.asarray(data, dtype=float)
        self.asked = []

    def table(self, expression, *lines):
        self.asked.append((expression, lines))
        return self.data


def test_inverting_unity_reads_zero_db():
    assert magnitude_db(-1.0 + 0j) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("value, expected", [(-0.5j, -6.0206), (2.0 + 0j, 6.0206), (-1.122, 1.0)])
def test_known_gains(value, expected):
    assert magnitude_db(value) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("bad", [0.0, complex(math.nan, 0), complex(0, math.inf)])
def test_no_gain_from_a_dead_or_broken_value(bad):
    with pytest.raises(SimulationError):
        magnitude_db(bad)


def test_reads_bp_at_the_fitted_frequency():
    fixture = Table([[7998.5, -0.9, 0.1]])
    assert Fixture.gain_db(fixture, 7998.5, "bp") == pytest.approx(20 * math.log10(math.hypot(0.9, 0.1)))
    expression, lines = fixture.asked[0]
    assert expression == "v(bp)/v(vin)"
    assert lines == ("ac lin 1 7998.5 7998.5",)


@pytest.mark.parametrize("data", [[[8000.0, 1.0]], [[8000.0, 1.0, 0.0], [9000.0, 1.0, 0.0]]])
def test_a_garbled_table_fails(data):
    with pytest.raises(SimulationError):
        Fixture.gain_db(Table(data), 8000.0, "bp")


def test_an_unknown_output_fails():
    with pytest.raises(ValueError):
        Fixture.gain_db(Table([[8000.0, 1.0, 0.0]]), 8000.0, "hp")


def test_noise_output_defaults_to_lp():
    assert output_node([]) == "lp"
    assert output_node(["bp"]) == "bp"


@pytest.mark.parametrize("arguments", [["z"], ["bp", "lp"], ["BP"]])
def test_noise_output_refuses_other_nodes(arguments):
    with pytest.raises(ValueError):
        output_node(arguments)


# noise of each block, from ngspice's per-device integrated noise

from benches.noise import BLOCKS, block_shares, device_totals  # noqa: E402

PRINTED = """onoise_total = 5.000000e-05
onoise_total_r.xdut.xrx1.xrx1_0.rbody = 3.000000e-05
onoise_total_r.xdut.xrx1.xrx1_0.rbody_thermal = 3.000000e-05
onoise_total_r.xdut.xrx1.xrx1_0.rbody_1overf = 0.000000e+00
onoise_total_m.xdut.xcore.xm12.msky130_fd_pr__nfet_01v8_lvt = 4.000000e-05
onoise_total_m.xdut.xcore.xm12.msky130_fd_pr__nfet_01v8_lvt_id = 3.000000e-05
""".splitlines()


def test_device_totals_drop_each_device_generators():
    devices, total = device_totals(PRINTED)
    assert total == pytest.approx(5e-5)
    assert sorted(devices) == ["m.xdut.xcore.xm12.msky130_fd_pr__nfet_01v8_lvt", "r.xdut.xrx1.xrx1_0.rbody"]


def test_block_shares_add_in_power_and_name_the_block():
    shares = block_shares(*device_totals(PRINTED), (("xdut.xrx1", "rx1"), *BLOCKS))
    assert shares == {"core": pytest.approx(4e-5), "rx1": pytest.approx(3e-5), "rest": pytest.approx(0, abs=1e-9)}


def test_block_shares_give_the_unlisted_noise_as_the_rest():
    devices, _ = device_totals(PRINTED)
    # 100 uV in all, 50 uV listed: the rest is sqrt(100^2 - 50^2) uV
    assert block_shares(devices, 1e-4)["rest"] == pytest.approx(86.603e-6, rel=1e-4)


def test_block_shares_fail_when_the_devices_add_to_more_than_the_total():
    devices, _ = device_totals(PRINTED)
    with pytest.raises(ValueError):
        block_shares(devices, 4.5e-5)


def test_device_totals_fail_on_a_run_that_printed_none():
    with pytest.raises(ValueError):
        device_totals(["onoise_total = 5e-05", "garbled"])
    with pytest.raises(ValueError):
        device_totals(PRINTED[1:])


# the resistor leaf's devices, by the string that each lies on

from benches.noise import string_blocks  # noqa: E402

LEAF = """* two strings with numbered inner nets, as extraction gives them
.subckt filter_res x lp bp vcm vss
X0 net_1 x vss sky130_fd_pr__res_high_po_1p41 l=380
X1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=380
X2 bp net_2 vss sky130_fd_pr__res_high_po_1p41
+ l=380
X3 net_1 lp vss sky130_fd_pr__res_high_po_1p41 l=380
X4 net_3 net_2 vss sky130_fd_pr__res_high_po_1p41 l=380
X5 vcm net_3 vss sky130_fd_pr__res_high_po_1p41 l=380
Cw0 bp vss 1e-15
.ends
"""


def test_string_blocks_follow_each_string_from_its_ports():
    assert dict(string_blocks(LEAF)) == {"xdut.xres.x0": "rx1", "xdut.xres.x3": "rx1", "xdut.xres.x2": "rz",
                                         "xdut.xres.x4": "rz", "xdut.xres.x5": "rz"}


def test_string_blocks_share_the_noise_in_power():
    devices = {"r.xdut.xres.x0.r1": 3e-6, "r.xdut.xres.x3.r1": 4e-6, "r.xdut.xres.x4.r1": 2e-6}
    shares = block_shares(devices, 1e-5, string_blocks(LEAF))
    assert shares["rx1"] == pytest.approx(5e-6)
    assert shares["rz"] == pytest.approx(2e-6)


def test_string_blocks_refuse_strings_that_meet():
    with pytest.raises(ValueError):
        string_blocks(LEAF.replace("X4 net_3 net_2", "X4 net_1 net_2"))


@pytest.mark.parametrize("netlist", [LEAF.replace(".ends", ""), LEAF.replace(" vcm vss\n", " vss\n", 1),
                                     "garbled", LEAF.replace("res_high_po", "nfet")])
def test_string_blocks_fail_on_a_missing_or_garbled_leaf(netlist):
    with pytest.raises(ValueError):
        string_blocks(netlist)
