"""The check's Liberty reader (crell.checks.liberty.read) takes the models' process from the
default operating conditions' name: a Liberty that gives none is an error naming the file
(and the line), never the process "".  Small Liberty texts: the INV sample with one line changed."""
import pytest

from crell.checks.liberty import CheckError, read

from conftest import ROOT

SAMPLE = ROOT / "samples" / "sky130" / "crell_inv__tt_025C_1v80.lib"
LINE = '  default_operating_conditions : "tt_025C_1v80";\n'


def _lib(tmp_path, line: str):
    text = SAMPLE.read_text()
    assert text.count(LINE) == 1
    p = tmp_path / "inv.lib"
    p.write_text(text.replace(LINE, line))
    return p


def test_the_sample_reads_its_process():
    lib = read(SAMPLE)
    assert (lib.process, lib.operating_conditions) == ("tt", "tt_025C_1v80")


def test_no_default_operating_conditions_is_an_error_naming_the_file(tmp_path):
    p = _lib(tmp_path, "")
    with pytest.raises(CheckError, match=rf"^{p}: no default_operating_conditions: no process for the models$"):
        read(p)


@pytest.mark.parametrize("name", ["_025C_1v80", ""])
def test_default_operating_conditions_without_a_process_is_an_error_naming_the_line(tmp_path, name):
    p = _lib(tmp_path, f'  default_operating_conditions : "{name}";\n')
    line = SAMPLE.read_text().splitlines().index(LINE.rstrip("\n")) + 1
    want = (rf"^{p}:{line}: default_operating_conditions: '{name}' names no process before '_'$" if name
            else rf"^{p}: no default_operating_conditions: no process for the models$")
    with pytest.raises(CheckError, match=want):
        read(p)
