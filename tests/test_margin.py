"""Saturation margin listing and its worst device per block."""

import pytest

from zapnotch import margin
from zapnotch.measure import MeasureError

LISTING = """\
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xota.xmcpa.nsg n.xdut.xota.xmna.nsg1 n.xdut.xcore.xac.nsg1
      model xdut.xota.xmcpa:sg13g xdut.xota.xmna:sg13g2 xdut.xcore.xac:sg13g2
        vds                 0.350                 0.200                 0.900
       vdss                 0.150                 0.180                 0.200
       vsat                 0.200                 0.020                 0.700
        vgt                 0.100                 0.200                 0.050
        ids              6.0e-06               6.0e-06               5.0e-06

 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xin.xmps1.nsg1 n.xdut.xout.xmfs.nsg1 n.xdut.xbias.xmrd.nsg
      model xdut.xin.xmps1:sg13g2 xdut.xout.xmfs:sg13g2 xdut.xbias.xmrd:sg13g2
        vds                 0.500                 0.400                 0.700
       vdss                 0.200                 0.100                 0.150
       vsat                 0.300                 0.300                 0.550
        vgt                 0.150                 0.100                 0.300
        ids              3.0e-05               3.0e-05               1.0e-06

 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xota.xsptail.n n.xdut.xcore.xma2.nsg
      model xdut.xota.xsptail:sg1 xdut.xcore.xma2:sg13g2
        vds                 0.010                 0.300
       vdss                 0.900                 0.120
       vsat                -0.890                 0.180
        vgt                 2.500                 0.120
        ids              1.0e-06               5.0e-06
"""


def test_listing_known_answer():
    print("reading a listing of eight devices")
    devices = margin.read_show(LISTING)
    assert len(devices) == 8
    assert devices["n.xdut.xota.xmna.nsg1"]["vds"] == pytest.approx(0.2)
    assert devices["n.xdut.xcore.xac.nsg1"]["ids"] == pytest.approx(5e-6)


def test_least_margin_per_block_leaves_switches_out():
    print("finding the worst device of each block")
    least = margin.least_margins(margin.read_show(LISTING))
    assert least["zn_ota"][0] == pytest.approx(0.02)
    assert least["zn_ota"][1] == "n.xdut.xota.xmna.nsg1"
    assert least["zn_core"][0] == pytest.approx(0.18)
    assert least["zn_core"][1] == "n.xdut.xcore.xma2.nsg"
    assert least["zn_output"][0] == pytest.approx(0.3)


def test_worst_is_found_in_either_order():
    print("swapping the two OTA devices")
    devices = margin.read_show(LISTING)
    reordered = dict(reversed(list(devices.items())))
    assert margin.least_margins(reordered) == margin.least_margins(devices)
    devices["n.xdut.xota.xmcpa.nsg"]["vds"] = 0.16
    assert margin.least_margins(devices)["zn_ota"][1] == "n.xdut.xota.xmcpa.nsg"


def test_triode_device_by_design_is_left_out():
    print("leaving the OTA's triode bias device out")
    devices = margin.read_show(LISTING)
    devices["n.xdut.xota.xmbnt.nsg"] = {"vds": 0.1, "vdss": 0.3, "vsat": -0.2, "vgt": 0.4, "ids": 2e-6}
    assert margin.least_margins(devices)["zn_ota"][1] == "n.xdut.xota.xmna.nsg1"


def test_missing_block_fails():
    print("dropping every device of zn_input")
    devices = {name: values for name, values in margin.read_show(LISTING).items() if ".xin." not in name}
    with pytest.raises(MeasureError, match="zn_input"):
        margin.least_margins(devices)


def test_garbled_listing_fails():
    print("garbling a value, a row and the whole listing")
    with pytest.raises(MeasureError, match="not a number"):
        margin.read_show(LISTING.replace("0.350", "?????????"))
    with pytest.raises(MeasureError, match="values for"):
        margin.read_show(LISTING.replace("0.200                 0.900", "0.200"))
    with pytest.raises(MeasureError, match="no vdss"):
        margin.read_show(LISTING.replace("vdss", "vdsx"))
    with pytest.raises(MeasureError, match="no PSP device table"):
        margin.read_show("Circuit: empty\n")


def test_names_cut_short_alike_fail():
    print("listing one device name twice")
    with pytest.raises(MeasureError, match="listed twice"):
        margin.read_show(LISTING.replace("n.xdut.xin.xmps1.nsg1", "n.xdut.xota.xmna.nsg1"))
