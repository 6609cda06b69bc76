import pytest

from tools import datasheet

CODE_SCALES = {0: 1.0, 1: 0.51, 2: 1.98, 3: 4.05}
LEVEL_US = {"3n": 21.0, "30n": 20.0, "300n": 19.0}


@pytest.fixture
def problems(monkeypatch):
    found = []
    monkeypatch.setattr(datasheet, "PROBLEMS", found)
    return found


def bias_folder(tmp_path, leave_out=(), netlist="schematic"):
    """A bias run folder as signoff leaves it, with the bias_tau bench's post log at tt."""
    bias = tmp_path / "bias"
    run = bias / "spec" / "bias_tau" / "tt"
    run.mkdir(parents=True)
    lines = []
    for code, scale in CODE_SCALES.items():
        for level, tau in LEVEL_US.items():
            lines += [f"tau_code{code}_{level}_us = {tau * scale:.6g}", f"tau_code{code}_{level}_fit_diff_pct = 0.1"]
    lines += ["tau_us = 20", "tau_code1_us = 10.2", "ratio_code1 = 0.51", "light_ratio_code1 = failed"]
    lines = [line for line in lines if line.split()[0] not in leave_out]
    (run / "post.log").write_text("\n".join(lines) + "\n")
    (bias / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\nbias_tau,tt,20,us,{netlist}\n"
                                              f"bias_tau,ff_hot,15,us,{netlist}\n")
    return bias


def test_code_table_reads_every_code(tmp_path, problems):
    taus, reference = datasheet.code_figures(bias_folder(tmp_path))
    assert problems == []
    assert reference == 20
    assert taus[3, "3n"] == pytest.approx(21 * 4.05)
    rows = datasheet.code_table(taus, reference).splitlines()
    assert len(rows) == 6
    assert rows[2] == "| 0 | 0 | 0 | 21.00 | 20.00 | 19.00 | 1.000 |"
    assert rows[3] == "| 1 | 0 | 1 | 10.71 | 10.20 | 9.69 | 0.510 |"
    assert rows[5] == "| 3 | 1 | 1 | 85.05 | 81.00 | 76.95 | 4.050 |"


def test_bias_netlist_names_the_bias(tmp_path, problems):
    assert datasheet.bias_netlist(bias_folder(tmp_path)) == "schematic"
    assert datasheet.bias_netlist(bias_folder(tmp_path / "drawn", netlist="layout")) == "extracted"
    assert problems == []


@pytest.mark.parametrize("figure", ["tau_code2_300n_us", "tau_us"])
def test_a_missing_figure_stops_the_datasheet(tmp_path, problems, figure):
    assert datasheet.code_figures(bias_folder(tmp_path, leave_out=(figure,))) == (None, None)
    assert len(problems) == 1 and figure in problems[0]


def test_a_failed_figure_stops_the_datasheet(tmp_path, problems):
    bias = bias_folder(tmp_path)
    log = bias / "spec" / "bias_tau" / "tt" / "post.log"
    log.write_text(log.read_text().replace("tau_code3_30n_us = 81", "tau_code3_30n_us = failed"))
    assert datasheet.code_figures(bias) == (None, None)
    assert "tau_code3_30n_us" in problems[0]


def test_a_missing_bias_folder_stops_the_datasheet(tmp_path, problems):
    assert datasheet.code_figures(tmp_path / "bias") == (None, None)
    datasheet.bias_netlist(tmp_path / "bias")
    assert len(problems) == 3
    assert str(tmp_path / "bias" / "spec" / "bias_tau" / "tt" / "post.log") in problems[0]
    assert str(tmp_path / "bias" / "spec" / "values.csv") in problems[2]


def test_a_bias_row_without_its_netlist_stops_the_datasheet(tmp_path, problems):
    bias = bias_folder(tmp_path)
    (bias / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nbias_match,tt,1,,schematic\n")
    assert datasheet.bias_netlist(bias) == "unknown"
    assert "bias_tau" in problems[0]


def ratio_folder(tmp_path, ratios):
    bias = tmp_path / "bias"
    for corner, values in ratios.items():
        run = bias / "spec" / "bias_tau" / corner
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"ratio_code{code} = {value}\n" for code, value in zip((1, 2, 3), values)))
    return bias


def test_code_ratios_at_every_corner(tmp_path, problems):
    table = datasheet.code_ratio_table(ratio_folder(tmp_path, {"tt": (0.509, 1.987, 3.905),
                                                                "ss_cold": (0.5, 2.0, 4.0),
                                                                "ff_hot": (0.528, 1.882, 3.458)}))
    assert problems == []
    assert "| ff_hot | 0.528 | 1.882 | 3.458 |" in table
    assert "At ff_hot a ratio falls outside 3%" in table


def test_code_ratios_all_within(tmp_path, problems):
    table = datasheet.code_ratio_table(ratio_folder(tmp_path, {corner: (0.51, 1.97, 3.95)
                                                                for corner in ("tt", "ss_cold", "ff_hot")}))
    assert "Every ratio holds within 3%" in table


def test_code_ratios_missing_corner(tmp_path, problems):
    assert datasheet.code_ratio_table(ratio_folder(tmp_path, {"tt": (0.51, 1.97, 3.95)})) is None
    assert problems and "ss_cold" in problems[0]
