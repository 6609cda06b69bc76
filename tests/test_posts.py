import filecmp

import numpy as np
import pytest

import make_cases as cases
from conftest import CASES, copy_case, refused, rewrite, values
from measure.waveform import read_table

BENCHES = list(cases.WRITERS)


# committed cases

def test_cases_are_current_and_small(tmp_path):
    for bench, writer in cases.WRITERS.items():
        (tmp_path / bench).mkdir()
        writer(tmp_path / bench)
        for fresh in (tmp_path / bench).iterdir():
            committed = CASES / bench / fresh.name
            assert filecmp.cmp(fresh, committed, shallow=False), f"{committed} is stale; rerun make_cases.py"
            assert committed.stat().st_size < 100_000


@pytest.mark.parametrize("bench", BENCHES)
def test_normal_output_is_clean(post, bench):
    process, figures = post(bench, CASES / bench)
    assert process.returncode == 0, process.stderr
    assert process.stderr == ""
    assert "error" not in process.stdout.lower() and "fatal" not in process.stdout.lower()
    assert figures


def test_tau_post(post):
    _, figures = post("tau", CASES / "tau")
    taus = []
    for level, tau in cases.TAU_US.items():
        expected = [tau * scale for scale in cases.TAU_PIXEL_SCALE.values()]
        assert values(figures, f"tau_{level}_us") == pytest.approx(expected, rel=0.005)
        assert values(figures, f"tau_{level}_fit_diff_pct") == pytest.approx([0, 0, 0], abs=0.1)
        taus += expected
    assert values(figures, "tau_min_us") == pytest.approx([min(taus)], rel=0.005)
    assert values(figures, "tau_max_us") == pytest.approx([max(taus)], rel=0.005)
    assert values(figures, "tau_ratio") == pytest.approx([max(taus) / min(taus)], rel=0.005)


@pytest.mark.parametrize("code, scale, record", [(1, 0.5, 130e-6), (3, 4.0, 850e-6)])
def test_tau_codes_post(post, tmp_path, code, scale, record):
    cases.write_tau_code(tmp_path, code, scale, record)
    process, figures = post("tau_codes", tmp_path, args=(str(code),))
    assert process.returncode == 0, process.stderr
    taus = []
    for level, tau in cases.TAU_US.items():
        expected = [tau * pixel * scale for pixel in cases.TAU_PIXEL_SCALE.values()]
        assert values(figures, f"tau_{level}_us") == pytest.approx(expected, rel=0.005)
        taus += expected
    assert values(figures, "tau_ratio") == pytest.approx([max(taus) / min(taus)], rel=0.005)


def test_tau_codes_post_short_record(post, tmp_path):
    # code 3's records cut at 400 us, short of eight of its time constants
    cases.write_tau_code(tmp_path, 3, 4.0, 400e-6)
    _, figures = post("tau_codes", tmp_path, args=("3",))
    assert values(figures, "tau_30n_us") == [None] * 3
    assert values(figures, "tau_ratio") == [None]


def test_tau_codes_post_unknown_code(post, tmp_path):
    cases.write_tau_code(tmp_path, 1, 0.5, 130e-6)
    process, _ = post("tau_codes", tmp_path, args=("5",))
    assert process.returncode != 0
    assert "code 5" in process.stderr


def test_strip_tau_post(post):
    _, figures = post("strip_tau", CASES / "strip_tau")
    assert values(figures, "tau_us") == pytest.approx(list(cases.STRIP_TAU_US.values()), rel=0.005)


def test_strip_tau_post_with_a_flat_pixel(post, tmp_path):
    folder = copy_case("strip_tau", tmp_path)
    path = folder / "strip_tau.dat"
    rewrite(path, ipix9=np.full_like(read_table(path)["ipix9"], 25e-9))
    _, figures = post("strip_tau", folder)
    assert values(figures, "tau_us")[:2] == pytest.approx([19.4, 20.0], rel=0.005)
    assert values(figures, "tau_us")[2] is None
    assert values(figures, "tau_fit_diff_pct")[2] is None


def test_tau_post_either_order(post, tmp_path):
    results = []
    for order in (1, -1):
        folder = tmp_path / f"order{order}"
        folder.mkdir()
        levels = list(cases.TAU_US)
        cases.write_tau(folder, dict(zip(levels, list(cases.TAU_US.values())[::order])))
        _, figures = post("tau", folder)
        results.append([values(figures, name) for name in ("tau_min_us", "tau_max_us", "tau_ratio")])
    assert results[0] == results[1]
    assert results[0][0][0] == pytest.approx(17 * 0.97, rel=0.005)
    assert results[0][1][0] == pytest.approx(23 * 1.04, rel=0.005)


def test_tau_post_with_a_flat_pixel(post, tmp_path):
    folder = copy_case("tau", tmp_path)
    path = folder / "tau_100n.dat"
    rewrite(path, ipix8=np.full(read_table(path)["time"].size, 80e-9))
    _, figures = post("tau", folder)
    assert values(figures, "tau_100n_us")[0] == pytest.approx(19 * 0.97, rel=0.005)
    assert values(figures, "tau_100n_us")[1] is None
    assert values(figures, "tau_min_us") == values(figures, "tau_max_us") == values(figures, "tau_ratio") == [None]


def test_onset_post(post):
    _, figures = post("onset", CASES / "onset")
    assert values(figures, "ph1_peak_ratio") == pytest.approx(list(cases.ONSET_RATIO.values()), rel=1e-3)


def test_stepdown_post(post):
    _, figures = post("stepdown", CASES / "stepdown")
    recovery = values(figures, "recovery_us")
    swing = np.log((cases.STEPDOWN_HIGH - cases.STEPDOWN_LOW) / (0.1 * cases.STEPDOWN_LOW))
    assert recovery[:2] == pytest.approx([2 * swing, 3 * swing], rel=0.01)
    assert recovery[2] is None


@pytest.mark.parametrize("edge_na, far_na", [(40.0, 30.0), (30.0, 40.0)])
def test_edge_post(post, tmp_path, edge_na, far_na):
    folder = tmp_path / "edge"
    folder.mkdir()
    cases.write_edge(folder, {8: edge_na, 15: far_na})
    _, figures = post("edge", folder)
    assert figures == [("edge_excess_pct", pytest.approx(100 * (edge_na / far_na - 1), rel=1e-6)),
                       ("ipix8_na", pytest.approx(edge_na, rel=1e-6)),
                       ("ipix15_na", pytest.approx(far_na, rel=1e-6))]


def test_mismatch_post(post):
    _, figures = post("mismatch", CASES / "mismatch")
    taus = np.array(cases.MISMATCH_TAU_US)
    outputs = np.array(cases.MISMATCH_OUTPUT_NA)
    assert values(figures, "tau_sigma_pct")[0] == pytest.approx(100 * taus.std(ddof=1) / taus.mean(), abs=0.05)
    assert values(figures, "tau_mean_us")[0] == pytest.approx(taus.mean(), rel=0.005)
    assert values(figures, "ph1_sigma_pct")[0] == pytest.approx(100 * outputs.std(ddof=1) / outputs.mean(), rel=1e-4)


def test_power_post(post):
    _, figures = post("power", CASES / "power")
    expected = cases.POWER_VDD * (cases.POWER_IVDD + cases.POWER_IVDDD) * 1e6
    assert figures == [("supply_uw", pytest.approx(expected, rel=1e-4))]


def test_main_post(post):
    _, figures = post("main", CASES / "main")
    readings = [values(figures, f"ipix{pixel}_na")[0] for pixel in range(16)]
    assert readings == pytest.approx(cases.MAIN_NA, rel=1e-4)
    assert values(figures, "edge_excess_pct")[0] == pytest.approx(100 * (42 / 30 - 1), rel=1e-4)


@pytest.mark.parametrize("slots, words", [
    ("never", "sel5 is never asserted"),
    ("twice", "sel2 is asserted in 2 separate windows"),
    ("overlap", "sel3 and sel4 are both asserted"),
])
def test_main_post_refuses_bad_selects(post, tmp_path, slots, words):
    windows = cases.main_slots()
    if slots == "overlap":
        windows[3] = (windows[3][0], windows[4][0] + 20e-9)
    folder = tmp_path / "main"
    folder.mkdir()
    cases.write_main(folder, windows)
    path = folder / "main.dat"
    table = read_table(path)
    if slots == "never":
        rewrite(path, sel5=np.zeros(table["time"].size))
    elif slots == "twice":
        rewrite(path, sel2=np.maximum(table["sel2"], table["sel12"]))
    process, _ = post("main", folder)
    assert process.returncode != 0
    assert words in process.stderr


def test_startup_post(post):
    _, figures = post("startup", CASES / "startup")
    expected = [cases.startup_settle_us(record, tau) for record, tau in cases.STARTUP_TAU.items()]
    assert values(figures, "settle_us") == pytest.approx(expected, rel=0.005)
    assert values(figures, "iref_na") == pytest.approx([1000] * 4, rel=1e-4)
    assert values(figures, "vr_over_ut_ln8") == pytest.approx([1.35] * 4, rel=1e-4)


def test_startup_post_stuck_reference(post, tmp_path):
    folder = tmp_path / "startup"
    folder.mkdir()
    cases.write_startup(folder, iref=1e-15)
    _, figures = post("startup", folder)
    assert values(figures, "settle_us") == [None] * 4
    assert max(values(figures, "vr_over_ut_ln8")) < 0.01


def test_startup_post_refuses_late_settling(post, tmp_path):
    # 200 us of record after the ramp, so a fast ramp settling after 100 us gives no value
    taus = dict(cases.STARTUP_TAU, fast_300n=40e-6)
    folder = tmp_path / "startup"
    folder.mkdir()
    cases.write_startup(folder, taus=taus)
    _, figures = post("startup", folder)
    assert cases.startup_settle_us("fast_300n", 40e-6) > 100
    settles = values(figures, "settle_us")
    assert settles[1] is None
    assert settles[0] == pytest.approx(cases.startup_settle_us("fast_3n", cases.STARTUP_TAU["fast_3n"]), rel=0.005)


def test_startup_post_temperature(post):
    # at 85 C the same vr reads as a slope factor of 1.13, outside the conducting range
    _, figures = post("startup", CASES / "startup", temp="85")
    assert values(figures, "settle_us") == [None] * 4
    for temp in (None, "hot"):
        process, _ = post("startup", CASES / "startup", temp=temp)
        assert process.returncode != 0
        assert "SIGNOFF_TEMP" in process.stderr


@pytest.mark.parametrize("level", ["3n", "300n"])
def test_restart_post(post, tmp_path, level):
    folder = tmp_path / "restart"
    folder.mkdir()
    cases.write_restart(folder, level=level)
    _, figures = post("restart", folder)
    count = len(cases.RESTART_EVENTS)
    reference = cases.RESTART_REFERENCE_TAU[level] * 1e6 * np.log(1 / 0.02)
    settle = cases.restart_settle_us(max(cases.RESTART_OUTPUT_TAU.values()))
    assert values(figures, "restart_us") == pytest.approx([reference] * count, rel=0.005)
    assert values(figures, "vr_over_ut_ln8") == pytest.approx([cases.STARTUP_SLOPE] * count, rel=1e-3)
    assert values(figures, "output_settle_us") == pytest.approx([settle] * count, rel=0.005)
    # down to a quarter: within 1% of it after ln(0.75 / 0.0025) poles; back up: ln(0.75 / 0.01)
    assert values(figures, "vtau_settle_us") == pytest.approx(
        [2 * np.log(0.75 / 0.0025), 1.5 * np.log(0.75 / 0.01)], rel=0.01)
    assert values(figures, "unit_ratio_code3") == pytest.approx([0.25], rel=1e-3)


@pytest.mark.parametrize("slow_pixel", [7, 9])
def test_restart_post_takes_the_slowest_pixel(post, tmp_path, slow_pixel):
    taus = dict.fromkeys(cases.RESTART_OUTPUT_TAU, 10e-6)
    taus[slow_pixel] = 40e-6
    folder = tmp_path / "restart"
    folder.mkdir()
    cases.write_restart(folder, output_taus=taus)
    _, figures = post("restart", folder)
    assert values(figures, "output_settle_us")[0] == pytest.approx(cases.restart_settle_us(40e-6), rel=0.005)


def test_restart_post_split_records(post, tmp_path):
    # the brown-out runs as a bench of its own, the other records and the code change as another
    folder = tmp_path / "restart"
    folder.mkdir()
    cases.write_restart(folder, level="3n")
    _, events = post("restart", folder, args=("enable", "drop", "code"))
    _, brownout = post("restart", folder, args=("brownout",))
    assert len(values(events, "restart_us")) == 2
    assert len(values(brownout, "restart_us")) == 1
    assert values(brownout, "vtau_settle_us") == []
    assert len(values(events, "vtau_settle_us")) == 2


def test_restart_post_unknown_record(post, tmp_path):
    folder = tmp_path / "restart"
    folder.mkdir()
    cases.write_restart(folder, level="3n")
    process, _ = post("restart", folder, args=("brownot",))
    assert process.returncode != 0
    assert "brownot" in process.stderr


def test_restart_post_stuck_reference(post, tmp_path):
    folder = tmp_path / "restart"
    folder.mkdir()
    cases.write_restart(folder, iref=1e-15)
    _, figures = post("restart", folder)
    assert values(figures, "restart_us") == [None] * 3
    assert max(values(figures, "vr_over_ut_ln8")) < 0.01


def test_bias_tau_post(post):
    _, figures = post("bias_tau", CASES / "bias_tau")
    scale = cases.BIAS_TAU_SCALE
    tau = cases.BIAS_TAU_LEVEL_US["30n"]
    assert values(figures, "tau_us") == pytest.approx([tau], rel=0.005)
    for code in (1, 2, 3):
        assert values(figures, f"tau_code{code}_us") == pytest.approx([tau * scale[code]], rel=0.005)
        assert values(figures, f"ratio_code{code}") == pytest.approx([scale[code]], rel=0.005)
    for code, onset in cases.BIAS_TAU_ONSET.items():
        assert values(figures, f"light_ratio_code{code}") == pytest.approx([21 / 19], rel=0.005)
        assert values(figures, f"onset_ratio_code{code}") == pytest.approx([onset], rel=0.01)
        for level in cases.BIAS_TAU_LEVEL_US:
            assert values(figures, f"tau_code{code}_{level}_fit_diff_pct") == pytest.approx([0], abs=0.1)


def test_bias_tau_post_swapped_codes(post, tmp_path):
    # codes 1 and 2 exchanged, as a swapped pair of select bits would give: code 1's record is too short
    # for eight of a 40 us time constant, and code 2 reads half of code 0
    scales = dict(cases.BIAS_TAU_SCALE)
    scales[1], scales[2] = scales[2], scales[1]
    folder = tmp_path / "bias_tau"
    folder.mkdir()
    cases.write_bias_tau(folder, scales)
    _, figures = post("bias_tau", folder)
    assert values(figures, "ratio_code1") == [None]
    assert values(figures, "ratio_code2") == pytest.approx([cases.BIAS_TAU_SCALE[1]], rel=0.005)
    assert values(figures, "ratio_code3") == pytest.approx([cases.BIAS_TAU_SCALE[3]], rel=0.005)


def test_bias_tau_post_short_record(post, tmp_path):
    # code 3 four times slower than its nominal: eight of its tau no longer fit in the record
    scales = {code: (16.0 if code == 3 else scale) for code, scale in cases.BIAS_TAU_SCALE.items()}
    folder = tmp_path / "bias_tau"
    folder.mkdir()
    cases.write_bias_tau(folder, scales)
    _, figures = post("bias_tau", folder)
    assert values(figures, "tau_code3_us") == [None]
    assert values(figures, "ratio_code3") == [None]
    assert values(figures, "ratio_code2") == pytest.approx([cases.BIAS_TAU_SCALE[2]], rel=0.005)


# unreadable inputs

FAULTS = {
    "missing": lambda text: None,
    "empty": lambda text: "",
    "header only": lambda text: text.splitlines(keepends=True)[0],
    "truncated": lambda text: text[: text.rindex("e-0")],
    "garbled": lambda text: text.replace("e-08", "e-0B", 1),
}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("bench, name", [("edge", "edge.dat"), ("tau", "tau_30n.dat"), ("main", "main.dat"),
                                         ("startup", "startup_slow_300n.dat"),
                                         ("strip_tau", "strip_tau.dat"), ("restart", "restart_drop.dat"),
                                         ("restart", "restart_enable.dat"), ("bias_tau", "bias_tau_code2_30n.dat")])
def test_unreadable_file_fails_the_post(post, tmp_path, fault, bench, name):
    folder = copy_case(bench, tmp_path)
    path = folder / name
    refused(post, bench, folder, path, FAULTS[fault](path.read_text()))


def test_negative_pixel_current_fails_the_post(post, tmp_path):
    folder = copy_case("edge", tmp_path)
    path = folder / "edge.dat"
    rewrite(path, ipix15=-read_table(path)["ipix15"])
    process, _ = post("edge", folder)
    assert process.returncode != 0
    assert "ipix15" in process.stderr and "positive" in process.stderr


def test_main_post_reads_a_dark_pixel_at_zero(post, tmp_path):
    readings = list(cases.MAIN_NA)
    readings[6] = 0.0
    folder = tmp_path / "main"
    folder.mkdir()
    cases.write_main(folder, readings_na=readings)
    process, figures = post("main", folder)
    assert process.returncode == 0
    assert values(figures, "ipix6_na")[0] == pytest.approx(0, abs=1e-6)
    assert values(figures, "edge_excess_pct")[0] == pytest.approx(100 * (42 / 30 - 1), rel=1e-4)


@pytest.mark.parametrize("pixel", [8, 15])
def test_main_post_refuses_a_negative_figure_pixel(post, tmp_path, pixel):
    readings = list(cases.MAIN_NA)
    readings[pixel] = -readings[pixel]
    folder = tmp_path / "main"
    folder.mkdir()
    cases.write_main(folder, readings_na=readings)
    process, _ = post("main", folder)
    assert process.returncode != 0
    assert "must be positive" in process.stderr
