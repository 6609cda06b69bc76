import numpy as np
import pytest

from measure import MeasureError
from model.bench import CODE_RECORDS, CODED_PIXEL, code_parameters, code_time_constant, model_row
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


EDGE = 5e-6


def ph2_record(tau, stop, step=0.5e-6, second=None):
    """Light stepping by 20% at 5 us and the output diode following it with tau, on an ngspice-like axis."""
    time = np.unique(np.concatenate([np.arange(0, stop, step), [stop, EDGE, EDGE + 0.1e-6]]))
    light = np.interp(time, [0, EDGE, EDGE + 0.1e-6, stop], [30e-9, 30e-9, 36e-9, 36e-9])
    after = np.clip(time - EDGE, 0, None)
    ldiode = 30e-9 + 6e-9 * -np.expm1(-after / tau)
    if second is not None:
        ldiode += 3e-9 * -np.expm1(-after / second)
    return {"time": time, "light": light, "ldiode": ldiode}


@pytest.mark.parametrize("code, tau", [(1, 8.2e-6), (1, 12.5e-6), (2, 37e-6), (3, 74e-6), (3, 100e-6)])
def test_code_time_constant_reads_each_code(code, tau):
    step, stop = CODE_RECORDS[code]
    record = ph2_record(tau, float(stop[:-1]) * 1e-6, float(step[:-1]) * 1e-6)
    assert code_time_constant(record, code) == pytest.approx(tau, rel=2e-3)


def test_code_time_constant_refuses_a_short_record():
    # code 3 at 120 us needs 965 us of record, and the bench keeps 850 us
    with pytest.raises(MeasureError, match="short of eight"):
        code_time_constant(ph2_record(120e-6, 850e-6, 4e-6), 3)


def test_code_time_constant_refuses_two_time_constants():
    # a second pole of a third of tau still shows at one tau, so the repeat from 1.5 tau reads 2.5% away
    with pytest.raises(MeasureError, match="code 2.*apart"):
        code_time_constant(ph2_record(38e-6, 430e-6, 2e-6, second=12e-6), 2)


def test_code_pins_are_driven_through_100_ohm():
    lines = [line.split() for line in CODED_PIXEL.strip().splitlines()]
    bias = next(line for line in lines if line[0] == "xbias")
    assert bias[4:7] == ["tau_sel0", "tau_sel1", "vddd"]
    for pin in (0, 1):
        assert [f"vsel{pin}", f"selsource{pin}", "0", f"{{sel{pin}*vddd}}"] in lines
        assert [f"rsel{pin}", f"selsource{pin}", f"tau_sel{pin}", "100"] in lines


class RecordedSimulator:
    """Stands in for the bench's simulator: keeps the control lines and serves a record per code."""

    def __init__(self, taus):
        self.taus = taus
        self.control = None

    def run(self, name, body, control, transistors=True):
        self.control = control.splitlines()
        return {}

    def table(self, name):
        code = int(name[len("ph2_code"):-len(".dat")])
        step, stop = CODE_RECORDS[code]
        return ph2_record(self.taus[code], float(stop[:-1]) * 1e-6, float(step[:-1]) * 1e-6)


def test_code_parameters_set_each_code_on_its_pins():
    taus = {1: 9.6e-6, 2: 37.2e-6, 3: 73.5e-6}
    sim = RecordedSimulator(taus)
    found = code_parameters(sim)
    assert found == pytest.approx(taus, rel=2e-3)
    settings = [line for line in sim.control if line.startswith(("alterparam", "wrdata"))]
    assert settings == ["alterparam sel0=1", "alterparam sel1=0", "wrdata ph2_code1.dat light ldiode",
                        "alterparam sel0=0", "alterparam sel1=1", "wrdata ph2_code2.dat light ldiode",
                        "alterparam sel0=1", "alterparam sel1=1", "wrdata ph2_code3.dat light ldiode"]


def test_model_row_passes_the_code_ratios():
    text = model_row(PARAMETERS | {"ratio1": 0.51, "ratio2": 1.97, "ratio3": 3.9}, 30e-9, 30e-9, 1.2)
    model = text.splitlines()[0].split()
    assert model[:3] == [".model", "rosedge", "rosedge_pixel"]
    assert {"ratio1=0.51", "ratio2=1.97", "ratio3=3.9", "tau=2e-05"} <= set(model)
