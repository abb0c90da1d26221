"""The command line: an unseen netlist characterised end to end; bad input fails cleanly."""
import subprocess
import sys

from crell.liberty.read import read_library
from crell.sta.driver import read_libs

from conftest import CASES, JOBS


def crell(*args):
    return subprocess.run([sys.executable, "-m", "crell.cli", *map(str, args)], capture_output=True, text=True)


def test_char_unseen_netlist(tmp_path):
    p = crell("char", CASES / "other_nor2.spice", "--temp", "25", "--out", tmp_path, "-j", JOBS)
    assert p.returncode == 0, p.stderr
    lib = tmp_path / "other_nor2__tt_025C_1v80.lib"
    assert p.stdout.split() == [str(lib)]
    cell = read_library(lib).cells["other_nor2"]
    assert cell.function == "!(IN1|IN2)" and cell.output == "OUT"
    assert [w for w, _ in cell.leakage] == ["!IN1&!IN2", "!IN1&IN2", "IN1&!IN2", "IN1&IN2"]
    assert set(cell.timing) == {("IN1", "negative_unate"), ("IN2", "negative_unate")}
    read_libs([lib], tmp_path / "sta")


def test_bad_netlist_fails_and_keeps_earlier_output(tmp_path):
    old = tmp_path / "crell_inv__tt_025C_1v80.lib"
    old.write_text("earlier output\n")
    bad = CASES / "bad" / "unknown_device.spice"
    p = crell("char", CASES / "crell_inv.spice", bad, "--temp", "25", "--out", tmp_path)
    assert p.returncode != 0
    assert f"{bad}:3: unknown device" in p.stderr
    assert old.read_text() == "earlier output\n"
    assert sorted(x.name for x in tmp_path.iterdir()) == [old.name]
