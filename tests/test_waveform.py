import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import column, positive_current, read_table

HEADER = " time            light           ipix7          \n"


def rows(count=12, digits=8):
    lines = []
    for i in range(count):
        lines.append(f" {i * 1e-9:.{digits}e}  {3e-8:.{digits}e}  {1.02e-8 + i * 1.234567891e-12:.{digits}e} \n")
    return "".join(lines)


def test_reads_columns_in_order(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(HEADER + rows(12, digits=9))
    table = read_table(path)
    assert list(table) == ["time", "light", "ipix7"]
    assert table["time"][3] == pytest.approx(3e-9, rel=1e-12)
    assert table["ipix7"][11] == pytest.approx(1.02e-8 + 11 * 1.234567891e-12, rel=1e-9)
    assert table.path == path


FAULTS = {
    "empty": ("", "empty"),
    "header only": (HEADER, "header only"),
    "truncated": (HEADER + rows()[:-20] + "\n", "truncated"),
    "cut short": (HEADER + rows()[:-12], "truncated"),
    "garbled": (HEADER + rows().replace("3.00000000e-08", "3.0000#000e-08", 1), "not a number"),
    "non-finite": (HEADER + rows().replace("3.00000000e-08", "nan", 1), "non-finite"),
    "short": (HEADER + rows(9), "fewer than 10"),
    "time stalls": (HEADER + rows(12) + rows(1), "does not increase"),
    "no header": (rows(12), "header"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_faulty_file_is_refused(tmp_path, fault):
    text, words = FAULTS[fault]
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words) as caught:
        read_table(path)
    assert str(path) in str(caught.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_table(tmp_path / "absent.dat")


def test_missing_column_is_named(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(HEADER + rows())
    with pytest.raises(MeasureError, match="ipix8") as caught:
        column(read_table(path), "ipix8")
    assert str(path) in str(caught.value)


def test_sign_slip_is_refused(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(HEADER + rows())
    table = read_table(path)
    table["ipix7"] = -table["ipix7"]
    with pytest.raises(MeasureError, match="ipix7.*positive"):
        positive_current(table, "ipix7")

    # a zero outside the analysed window is no fault
    table["ipix7"] = np.where(table["time"] < 5e-9, 0.0, 1e-8)
    assert positive_current(table, "ipix7", start=5e-9)[-1] == 1e-8
    with pytest.raises(MeasureError, match="ipix7"):
        positive_current(table, "ipix7", start=2e-9)
