import pytest

from demo.__main__ import figure, read_values


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_reads_each_row(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "psrr_1mhz,tt iload=0.01,37.06642,dB,schematic\n"
                           "psrr_floor,tt iload=0.01,-2.033181,dB,schematic\n")
    values = read_values(path)
    assert figure(values, "psrr_1mhz", path) == pytest.approx(37.06642)
    assert figure(values, "psrr_floor", path) == pytest.approx(-2.033181)


def test_missing_row_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nwake_up,tt,0.95,us,schematic\n")
    with pytest.raises(ValueError):
        figure(read_values(path), "psrr_1mhz", path)


def test_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(write(tmp_path, "psrr_1mhz 37.1\n"))
    with pytest.raises(ValueError):
        read_values(write(tmp_path, "row,where,value,unit,netlist\npsrr_1mhz,tt,n/a,dB,schematic\n"))


def test_empty_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(write(tmp_path, ""))
