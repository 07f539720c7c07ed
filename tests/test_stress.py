"""Tests of the netlist flattening and the device stress reader."""

import numpy as np
import pytest
from raw_records import write_raw

from measure import MeasureError
from measure.netlist import mos_devices, read_subcircuits, flatten_mos
from measure.stress import device_stress
from measure.table import read_raw

NETLIST = """* Two levels
.subckt inner a b vdd vss
XMN b a vss vss sg13_hv_nmos w=1u l=0.6u   ; driver
XMP b a vdd
+ vdd sg13_hv_pmos w=2u l=0.5u
Cw b vss 1f
.ends inner

.subckt outer in out vdd vss
Xfirst in mid vdd vss inner
* second stage
Xsecond mid out vdd 0 inner
.ends outer

Xdut a y vdd 0 outer
.control
Xnot a b c outer
.endc
"""


def test_flatten_names_nodes_as_ngspice_does(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    devices = mos_devices([netlist], "xdut")
    named = {path: nodes for path, _model, nodes in devices}
    assert named["xdut.xfirst.xmn"] == ["xdut.mid", "a", "0", "0"]
    assert named["xdut.xsecond.xmp"] == ["y", "xdut.mid", "vdd", "vdd"]
    assert named["xdut.xsecond.xmn"][2] == "0"
    assert len(devices) == 4


def test_flatten_refuses_broken_netlists(tmp_path):
    with pytest.raises(MeasureError, match="no .ends"):
        read_subcircuits(".subckt a x\nR1 x 0 1\n")
    subcircuits = read_subcircuits(NETLIST)
    with pytest.raises(MeasureError, match="ports"):
        flatten_mos(subcircuits, "outer", ["a", "b"], "xdut")
    with pytest.raises(MeasureError, match="no such"):
        mos_devices([tmp_path / "absent.spice"], "xdut")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(MeasureError, match="no top-level instance"):
        mos_devices([netlist], "xother")


def test_stress_finds_the_worst_pair_in_either_order(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    vectors = {
        "time": time,
        "v(gate)": np.array([0, 1.0, 3.6, 1.0, 0]),
        "v(drain)": np.full(5, 0.1),
        "v(high)": np.array([0, 2.0, 2.2, 2.0, 0]),
    }
    raw = tmp_path / "run.raw"
    write_raw(raw, vectors, 5)
    read = read_raw(raw)
    first = ("x.m1", "sg13_hv_nmos", ["drain", "gate", "0", "0"])
    second = ("x.m2", "sg13_hv_nmos", ["high", "0", "0", "0"])
    for devices in ([first, second], [second, first]):
        stress = device_stress(read, devices)
        assert stress[0][0] == "x.m1"
        assert stress[0][1] == pytest.approx(3.6)
        assert stress[0][2] == "gs"
        assert stress[1][1] == pytest.approx(2.2)


def test_raw_reader_refuses_garbled_files(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": [0.0, 1.0], "v(a)": [0.0, 1.0]}, 2)
    raw.write_bytes(raw.read_bytes()[:-4])
    with pytest.raises(MeasureError, match="bytes"):
        read_raw(raw)
    with pytest.raises(MeasureError, match="no such"):
        read_raw(tmp_path / "absent.raw")
    write_raw(raw, {"time": [0.0, 1.0], "v(a)": [0.0, 1.0]}, 2)
    with pytest.raises(MeasureError, match="no voltage"):
        device_stress(read_raw(raw), [("x.m1", "sg13_hv_nmos", ["a", "b", "0", "0"])])
