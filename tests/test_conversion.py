import pytest

from sustrim import conversion
from sustrim.waves import Waves


def table(tmp_path, names, rows):
    path = tmp_path / "w.txt"
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
    return Waves.read(path)


def test_words_msb_first(tmp_path):
    rows = []
    for n, (valid, b2, b1, b0) in enumerate([(0, 0, 0, 0), (1, 1, 0, 1), (1, 1, 0, 1), (0, 0, 0, 0), (1, 0, 1, 1), (1, 0, 1, 1), (0, 0, 0, 0)]):
        rows.append([n * 1e-9, 1.8 * valid, 1.8 * b2, 1.8 * b1, 1.8 * b0])
    waves = table(tmp_path, ["dvalid", "d2", "d1", "d0"], rows)
    assert conversion.words(waves, "dvalid", ["d2", "d1", "d0"], 0.9) == [5, 3]
    assert conversion.words(waves, "dvalid", ["d0", "d1", "d2"], 0.9) == [5, 6]


def test_words_without_valid_fail(tmp_path):
    waves = table(tmp_path, ["dvalid", "d0"], [[0, 0, 1.8], [1e-9, 0, 1.8]])
    with pytest.raises(ValueError, match="never pulsed"):
        conversion.words(waves, "dvalid", ["d0"], 0.9)


def race_waves(tmp_path, done_a_at, done_b_at, winb_value):
    points = sorted({0, 1e-9, 1.01e-9, done_a_at, done_a_at + 1e-11, done_b_at, done_b_at + 1e-11, 5e-9, 5.01e-9, 6e-9})
    rows = []
    for time in points:
        clock = 1.8 if 1.01e-9 <= time < 5.01e-9 else 0.0
        rows.append([time, clock, clock, 1.8 * (time > done_a_at), 1.8 * (time > done_b_at), 1.8 * winb_value])
    return table(tmp_path, ["ca", "cb", "da", "db", "wb"], rows)


@pytest.mark.parametrize("a_at, b_at, first", [(2e-9, 3e-9, "a"), (3e-9, 2e-9, "b")])
def test_race_first_done(tmp_path, a_at, b_at, first):
    for captured in (0, 1):
        waves = race_waves(tmp_path, a_at, b_at, captured)
        found = conversion.races(waves, "ca", "cb", "da", "db", "wb", 0.9)
        assert [(winner, seen) for _, winner, seen in found] == [(first, "b" if captured else "a")]
        figures = conversion.race_figures(found)
        assert figures["race_wrong"] == int(first != ("b" if captured else "a"))
        assert figures["race_wins_" + first] == 1


def test_race_without_decision_fails(tmp_path):
    waves = race_waves(tmp_path, 2e-9, 9e-9, 0)
    with pytest.raises(ValueError, match="no decision"):
        conversion.races(waves, "ca", "cb", "da", "db", "wb", 0.9)


def test_late_b_clock(tmp_path):
    period = 10e-9
    rows = []
    for step in range(0, 160):
        time = step * 1e-9
        cycle, phase = divmod(step, 10)
        high = phase < 5
        smp = 1.8 if cycle == 0 else 0.0
        clock_a = 1.8 if high and 1 <= cycle <= 11 else 0.0
        clock_b = 1.8 if high and (1 <= cycle <= 5 or cycle == 8) else 0.0
        rows.append([time, smp, clock_a, clock_b])
    waves = table(tmp_path, ["smp", "ca", "cb"], rows)
    assert conversion.late_b_clocks(waves, "ca", "cb", "smp", 0.9) == 1
    assert period


def test_race_lead_inside_the_tie_window(tmp_path):
    waves = race_waves(tmp_path, 2.000e-9, 2.005e-9, 1)
    found = conversion.races(waves, "ca", "cb", "da", "db", "wb", 0.9, tie=15e-12)
    assert [winner for _, winner, _ in found] == ["tie"]
    assert conversion.race_figures(found)["race_wrong"] == 0
    found = conversion.races(waves, "ca", "cb", "da", "db", "wb", 0.9, tie=2e-12)
    assert conversion.race_figures(found)["race_wrong"] == 1
