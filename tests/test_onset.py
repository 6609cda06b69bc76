import numpy as np
import pytest

import make_cases as cases
from conftest import CASES, copy_case, refused, rewrite, values
from measure import MeasureError
from measure.metrics import onset_ratio, partial_settle_time, ph2_peak_ratio, spike_width
from measure.waveform import read_table

EDGE = cases.EDGE


def onset_axis(width):
    corners = cases.spike_corners(width)
    return np.unique(np.concatenate((np.linspace(0, 150e-6, 900), [EDGE, EDGE + cases.ONSET_PEAK_TIME], corners)))


# spike and PH2 peak

@pytest.mark.parametrize("low, high", [(10e-9, 60e-9), (60e-9, 10e-9)])
def test_spike_on_a_known_exponential(low, high):
    time = onset_axis(0.5e-6)
    current = cases.spike_wave(time, low, high, 2.6, 1.8, 0.5e-6)
    assert spike_width(time, current, EDGE) == pytest.approx(0.5e-6, rel=1e-3)
    assert ph2_peak_ratio(time, current, EDGE) == pytest.approx(1.8, rel=1e-3)
    assert onset_ratio(time, current, EDGE) == pytest.approx(2.6, rel=1e-3)


@pytest.mark.parametrize("width", [0.2e-6, 0.4e-6, 1.2e-6])
def test_spike_width_follows_the_spike(width):
    time = onset_axis(width)
    current = cases.spike_wave(time, 10e-9, 60e-9, 2.6, 1.8, width)
    assert spike_width(time, current, EDGE) == pytest.approx(width, rel=1e-3)


def test_plain_ph2_overshoot_has_no_spike():
    time = onset_axis(0.5e-6)
    top = 1 + 0.8 * np.exp((cases.PH2_PEAK_TIME - cases.SPIKE_START - cases.SPIKE_EDGE) / cases.PH2_TAU)
    for height, found in ((0.0, False), (0.03, False), (0.08, True)):
        current = cases.spike_wave(time, 10e-9, 60e-9, top + height, 1.8, 0.5e-6)
        expected = 0.5e-6 if found else 0.0
        assert spike_width(time, current, EDGE) == pytest.approx(expected, rel=1e-3)


def test_spike_reaching_the_ph2_window_is_refused():
    time = onset_axis(2.5e-6)
    current = cases.spike_wave(time, 10e-9, 60e-9, 3.0, 1.8, 2.5e-6)
    with pytest.raises(MeasureError, match="PH2"):
        spike_width(time, current, EDGE)


def test_spike_needs_a_ph2_decay():
    time = onset_axis(0.5e-6)
    current = cases.spike_wave(time, 10e-9, 60e-9, 2.0, 1.0, 0.5e-6)
    with pytest.raises(MeasureError, match="no PH2 decay"):
        spike_width(time, current, EDGE)


def test_short_record_gives_no_ph2_peak():
    time = onset_axis(0.5e-6)
    current = cases.spike_wave(time, 10e-9, 60e-9, 2.6, 1.8, 0.5e-6)
    short = time < EDGE + 15e-6
    with pytest.raises(MeasureError, match="PH2 window"):
        ph2_peak_ratio(time[short], current[short], EDGE, settle=2e-6)


# settling of h_gate and the photodiode node

@pytest.mark.parametrize("change", [6.6e-3, -5.6e-3])
def test_partial_settle_time_either_sign(change):
    time = np.linspace(0, EDGE + 20e-6, 3001)
    node = cases.node_step(time, 0.5, change, 1.2e-6)
    assert partial_settle_time(time, node, EDGE, 1e-3) == pytest.approx(1.2e-6, rel=1e-3)


def test_partial_settle_time_refuses_a_flat_or_moving_node():
    time = np.linspace(0, EDGE + 20e-6, 3001)
    with pytest.raises(MeasureError, match="moves"):
        partial_settle_time(time, cases.node_step(time, 0.5, 0.2e-3, 1.2e-6), EDGE, 1e-3)
    with pytest.raises(MeasureError, match="still moving"):
        partial_settle_time(time, cases.node_step(time, 0.5, 6e-3, 8e-6), EDGE, 1e-3)


# post

def test_onset_post_figures(post):
    process, figures = post("onset", CASES / "onset")
    assert process.returncode == 0, process.stderr
    assert [name for name, _ in figures[:3]] == ["ph1_peak_ratio", "spike_width_us", "ph2_peak_ratio"]
    assert values(figures, "ph1_peak_ratio") == pytest.approx(list(cases.ONSET_RATIO.values()), rel=1e-3)
    widths = [width * 1e6 for width in cases.SPIKE_WIDTH.values()]
    assert values(figures, "spike_width_us") == pytest.approx(widths, rel=1e-3)
    assert values(figures, "ph2_peak_ratio") == pytest.approx(list(cases.PH2_PEAK_RATIO.values()), rel=1e-3)
    assert values(figures, "hgate_settle_us") == pytest.approx([0.6], rel=0.005)
    assert values(figures, "pd_settle_us") == pytest.approx([1.8], rel=0.005)
    assert values(figures, "hpath_delay_ratio") == pytest.approx([1 / 3 - 1], rel=0.005)


def test_onset_post_keeps_pixel_order(post, tmp_path):
    widths = dict(zip(cases.SPIKE_WIDTH, reversed(cases.SPIKE_WIDTH.values())))
    cases.write_onset(tmp_path, widths)
    _, figures = post("onset", tmp_path)
    assert values(figures, "spike_width_us") == pytest.approx([0.8, 0.5, 0.3], rel=1e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_onset_post_nodes_swapped_and_inverted(post, tmp_path, direction):
    # h_gate slower than the photodiode node, both moving the other way when direction is -1
    cases.write_onset(tmp_path)
    path = tmp_path / "hpath.dat"
    time = read_table(path)["time"]
    rewrite(path, hgate=cases.node_step(time, 0.330, -direction * 6.6e-3, 1.8e-6),
            pd=cases.node_step(time, 1.010, direction * 5.6e-3, 0.6e-6))
    _, figures = post("onset", tmp_path)
    assert values(figures, "hgate_settle_us") == pytest.approx([1.8], rel=0.005)
    assert values(figures, "pd_settle_us") == pytest.approx([0.6], rel=0.005)
    assert values(figures, "hpath_delay_ratio") == pytest.approx([2.0], rel=0.005)


def test_onset_post_without_a_spike(post, tmp_path):
    cases.write_onset(tmp_path)
    path = tmp_path / "onset.dat"
    time = read_table(path)["time"]
    rewrite(path, ipix8=cases.onset_wave(time, 10e-9, 60e-9, 2.0))
    process, figures = post("onset", tmp_path)
    assert process.returncode == 0, process.stderr
    assert values(figures, "spike_width_us")[1] == 0
    assert values(figures, "spike_width_us")[0] == pytest.approx(0.3, rel=1e-3)
    assert values(figures, "ph1_peak_ratio")[1] == pytest.approx(2.0, rel=1e-3)
    assert values(figures, "ph2_peak_ratio")[1] == pytest.approx(1 + np.exp(-0.195), rel=1e-3)


def test_onset_post_with_a_flat_hgate(post, tmp_path):
    cases.write_onset(tmp_path)
    path = tmp_path / "hpath.dat"
    rewrite(path, hgate=np.full(read_table(path)["time"].size, 0.330))
    _, figures = post("onset", tmp_path)
    assert values(figures, "hgate_settle_us") == [None]
    assert values(figures, "hpath_delay_ratio") == [None]
    assert values(figures, "pd_settle_us") == pytest.approx([1.8], rel=0.005)


def test_onset_post_without_a_light_edge_at_3na(post, tmp_path):
    cases.write_onset(tmp_path)
    path = tmp_path / "hpath.dat"
    rewrite(path, light=np.full(read_table(path)["time"].size, 3e-9))
    process, figures = post("onset", tmp_path)
    assert process.returncode == 0, process.stderr
    assert [values(figures, name) for name in ("hgate_settle_us", "pd_settle_us", "hpath_delay_ratio")] == [[None]] * 3
    assert values(figures, "ph1_peak_ratio") == pytest.approx(list(cases.ONSET_RATIO.values()), rel=1e-3)


# unreadable records

def garble(text):
    lines = text.splitlines(keepends=True)
    lines[6] = lines[6].replace("e-", "e-x", 1)
    return "".join(lines)


def drop_field(text):
    lines = text.splitlines(keepends=True)
    lines[6] = " ".join(lines[6].split()[:-1]) + "\n"
    return "".join(lines)


FAULTS = {
    "missing": lambda text: None,
    "empty": lambda text: "",
    "header only": lambda text: text.splitlines(keepends=True)[0],
    "truncated": lambda text: text[: text.rindex("e-0")],
    "garbled": garble,
    "short row": drop_field,
}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("name", ["onset.dat", "hpath.dat"])
def test_unreadable_record_fails_the_post(post, tmp_path, fault, name):
    folder = copy_case("onset", tmp_path)
    path = folder / name
    refused(post, "onset", folder, path, FAULTS[fault](path.read_text()))
