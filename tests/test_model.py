import numpy as np
import pytest

from measure import MeasureError
from model.bench import model_row
from model.spacetime import fitted_parameters, settle

PARAMETERS = {"tau": 20e-6, "a": 0.5, "k": 0.3, "is": 2e-9, "gain": 5, "lambda": 1.5,
              "copy_ph1": 1, "copy_dif": 1, "copy_ph2": 1}


def lateral_conductance(lambda_, vertical=1e-6):
    """The model's link conductance, as rosedge_pixel.va computes it."""
    return vertical / (2 * (np.cosh(1 / lambda_) - 1))


@pytest.mark.parametrize("lambda_", [0.8, 1.5, 3.0])
def test_network_decays_by_lambda(lambda_):
    # nodal equations of a long row of model pixels, one node lit
    nodes, vertical = 81, 1e-6
    link = lateral_conductance(lambda_, vertical)
    matrix = np.diag(np.full(nodes, vertical))
    for node in range(nodes - 1):
        matrix[node, node] += link
        matrix[node + 1, node + 1] += link
        matrix[node, node + 1] -= link
        matrix[node + 1, node] -= link
    injected = np.zeros(nodes)
    injected[nodes // 2] = 1e-9
    spread = np.linalg.solve(matrix, injected)
    ratio = spread[nodes // 2 + 1] / spread[nodes // 2]
    assert ratio == pytest.approx(np.exp(-1 / lambda_), rel=1e-9)


def test_model_row_wires_sixteen_pixels_with_tied_ends():
    text = model_row(PARAMETERS, 10e-9, 100e-9, 1)
    instances = [line.split() for line in text.splitlines() if line.startswith("npix")]
    assert len(instances) == 16
    assert instances[0][2:5] == ["d0", "d0", "d1"]
    assert instances[15][2:5] == ["d15", "d14", "d15"]
    assert "pwl(0 1e-08 5u 1e-08 5.1u 1e-08)" in text
    assert "pwl(0 1e-07 5u 1e-07 5.1u 1e-07)" in text


def test_fitted_parameters_read_the_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tau_block_us = 19.5\na = 0.5\nk = 0.29\nis_na = 2.1\ngain = 5.01\nlambda = 1.47\n"
                   "copy_ph1 = 1.01\ncopy_dif = 1.0\ncopy_ph2 = 1.02\ntau_us = 19.5\n")
    parameters = fitted_parameters(log)
    assert parameters["tau"] == pytest.approx(19.5e-6)
    assert parameters["is"] == pytest.approx(2.1e-9)
    assert set(parameters) == set(PARAMETERS)


def test_fitted_parameters_refuse_a_short_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tau_block_us = 19.5\na = 0.5\n")
    with pytest.raises(MeasureError, match="printed no"):
        fitted_parameters(log)


def test_settle_counts_from_the_last_excursion():
    time = np.linspace(0, 100e-6, 1001)
    output = np.where(time < 40e-6, 0.0, 20e-9 * (1 - np.exp(-(time - 40e-6) / 5e-6)))
    # within 10% of 20 nA once exp(-t/5us) < 0.1, 11.5 us after 40 us
    assert settle(time, output, 0.0, 20e-9) == pytest.approx(40e-6 + 5e-6 * np.log(10), abs=0.2e-6)
