import pytest

from sustrim.decision import bisection_control, decision_delay, hold_times, printed_value
from sustrim.waves import Waves

VDD = 1.8


def ramp_waves(columns, step=10e-12):
    """Waveforms from (time, value) corners, sampled every step with straight lines between corners."""
    stop = max(points[-1][0] for points in columns.values())
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    data = {"time": times}
    for name, points in columns.items():
        values = []
        for moment in times:
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= moment <= t1:
                    values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                    break
            else:
                values.append(points[-1][1])
        data[name] = values
    return Waves(data)


def test_decision_delay_known_and_not_swapped():
    waves = ramp_waves({
        "clk": [(0, 0), (1.0e-9, 0), (1.1e-9, VDD), (5e-9, VDD)],
        "done": [(0, 0), (1.5e-9, 0), (1.6e-9, VDD), (5e-9, VDD)],
        "late": [(0, 0), (2.5e-9, 0), (2.6e-9, VDD), (5e-9, VDD)],
        "falls": [(0, VDD), (1.5e-9, VDD), (1.6e-9, 0), (5e-9, 0)],
    })
    assert decision_delay(waves, "clk", "done", VDD) == pytest.approx(0.5e-9, abs=1e-12)
    assert decision_delay(waves, "clk", "late", VDD) == pytest.approx(1.5e-9, abs=1e-12)
    with pytest.raises(ValueError, match="does not rise"):
        decision_delay(waves, "clk", "falls", VDD)
    with pytest.raises(ValueError, match="does not rise"):
        decision_delay(waves, "done", "clk", VDD)
    with pytest.raises(ValueError, match="no waveform"):
        decision_delay(waves, "clk", "missing", VDD)


def test_hold_after_the_falling_edge():
    waves = ramp_waves({
        "clk": [(0, 0), (1e-9, 0), (1.1e-9, VDD), (18e-9, VDD), (18.1e-9, 0), (36e-9, 0), (36.1e-9, VDD),
                (40e-9, VDD)],
        "short": [(0, 0), (1.4e-9, 0), (1.5e-9, VDD), (36.4e-9, VDD), (36.5e-9, 0), (40e-9, 0)],
        "glitch": [(0, 0), (1.4e-9, 0), (1.5e-9, VDD), (20e-9, VDD), (20.1e-9, 1.0), (20.2e-9, VDD), (40e-9, VDD)],
    })
    (fall, hold), = hold_times(waves, "clk", "short", VDD)
    assert fall == pytest.approx(18.05e-9, abs=1e-12)
    assert hold == pytest.approx(36.4e-9 + 0.1 * 0.1e-9 - 18.05e-9, abs=2e-12)
    (fall, hold), = hold_times(waves, "clk", "glitch", VDD)
    assert hold == pytest.approx(20.0e-9 + 0.18 / 0.8 * 0.1e-9 - 18.05e-9, abs=2e-12)


def test_hold_fails_on_an_undecided_output():
    waves = ramp_waves({"clk": [(0, VDD), (1e-9, VDD), (1.1e-9, 0), (3e-9, 0)], "mid": [(0, 0.9), (3e-9, 0.9)]})
    with pytest.raises(ValueError, match="neither a 0 nor a 1"):
        hold_times(waves, "clk", "mid", VDD)


def test_bisection_control_and_printed_value():
    text = bisection_control("vdi", -0.02, 0.02, 18, "tran 10p 5n", "v(da)[length(v(da))-1] - 0.9")
    assert text.startswith("setplot const")
    assert "while vdi_step < 18" in text
    assert "alter vdi dc = $&vdi_mid" in text
    assert text.rstrip().endswith("print vdi_threshold vdi_span")
    with pytest.raises(ValueError, match="empty"):
        bisection_control("vdi", 0.02, -0.02, 18, "tran 10p 5n", "1")
    with pytest.raises(ValueError, match="positive whole"):
        bisection_control("vdi", -0.02, 0.02, 0, "tran 10p 5n", "1")
    log = "noise\nconst.vdi_threshold = -1.250000e-03\nvdi_span = 1.5e-07\n"
    assert printed_value(log, "vdi_threshold") == pytest.approx(-1.25e-3)
    assert printed_value(log, "vdi_span") == pytest.approx(1.5e-7)
    with pytest.raises(ValueError, match="no value"):
        printed_value(log, "t_mod")
    with pytest.raises(ValueError, match="2 times"):
        printed_value(log + "vdi_span = 2\n", "vdi_span")
    with pytest.raises(ValueError, match="not a number"):
        printed_value("x = abc\n", "x")



def test_worst_in_both_orders():
    from sustrim.decision import worst

    assert worst([0.5e-9, 0.7e-9], largest=True) == 0.7e-9
    assert worst([0.7e-9, 0.5e-9], largest=True) == 0.7e-9
    assert worst([18.1e-9, 18.4e-9], largest=False) == 18.1e-9
    assert worst([18.4e-9, 18.1e-9], largest=False) == 18.1e-9
    with pytest.raises(ValueError, match="no measurement"):
        worst([], largest=True)
    with pytest.raises(ValueError, match="not a finite"):
        worst([1.0, float("nan")], largest=False)
