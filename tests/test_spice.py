import pytest

from norsha import spice
from norsha.spice import SimulationError


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 0.9 0.9\n 2e-9 1.8 0\n")
    table = spice.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(a)"][1] == pytest.approx(0.9)
    assert table["v(b)"][2] == 0.0


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_table(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 x\n")
    with pytest.raises(SimulationError):
        spice.read_table(path)
    path.write_text(" time v(a)\n 0 0 1\n 1e-9 1 1\n")
    with pytest.raises(SimulationError):
        spice.read_table(path)


def test_printed_values_take_the_last_and_refuse_missing():
    log = "x = 1.5\nfoo\nx = 2.5e-3\ny=4\n"
    assert spice.printed_values(log, ["x", "y"]) == {"x": 2.5e-3, "y": 4.0}
    with pytest.raises(SimulationError):
        spice.printed_values(log, ["z"])


def test_ngspice_runs_a_divider(tmp_path):
    deck = """* divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""
    log = spice.run_ngspice(deck, tmp_path, "divider")
    assert spice.printed_values(log, ["v(b)"])["v(b)"] == pytest.approx(1.2)


def test_ngspice_error_is_raised(tmp_path):
    deck = """* broken
x1 a b nosuchsubckt
.control
op
.endc
.end
"""
    with pytest.raises(SimulationError):
        spice.run_ngspice(deck, tmp_path, "broken")


def test_shim_reversal_is_counted_and_only_it_is_allowed():
    log = "x\nError: time reversal (9.534139e-08->9.534075799e-08) in Icarus Shim VPI!\ny\n"
    assert spice.shim_reversals(log) == 1
    assert spice.shim_reversals("Error: singular matrix\n") == 0
    assert spice.SHIM_REVERSAL.sub("", log).count("Error") == 0
    assert spice._FATAL.search(spice.SHIM_REVERSAL.sub("", log + "Error: no convergence\n"))


def test_level_includes_add_only_missing_leaves(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tdc_core a b\n.ends\n")
    lines = spice.level_includes(netlist, "tdc")
    assert [line.rsplit("/", 1)[-1] for line in lines] == ["tdc_ctl.spice", "tdc.spice"]
    netlist.write_text(".SUBCKT tdc_core a b\n.ends\n.subckt tdc_ctl c\n.ends\n")
    assert [line.rsplit("/", 1)[-1] for line in spice.level_includes(netlist, "tdc")] == ["tdc.spice"]
    with pytest.raises(SimulationError):
        spice.level_includes(tmp_path / "none.spice", "tdc")
    with pytest.raises(SimulationError):
        spice.level_includes(netlist, "nolevel")
