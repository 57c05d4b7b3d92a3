import pytest

from sustrim.waves import Waves


def write(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    return path


def test_read_and_interpolate(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 0 1\n 1e-9 1 1\n 2e-9 1 0\n 3e-9 0 0\n")
    waves = Waves.read(path)
    assert waves.at("v(a)", 0.5e-9) == pytest.approx(0.5)
    assert waves.at("V(B)", 1.25e-9) == pytest.approx(0.75)
    assert waves.crossings("v(a)", 0.5) == [pytest.approx(0.5e-9)]
    assert waves.crossings("v(a)", 0.5, rising=False) == [pytest.approx(2.5e-9)]
    assert waves.crossings("v(b)", 0.5, rising=False) == [pytest.approx(1.5e-9)]
    assert waves.crossings("v(b)", 0.5) == []


def test_edges_in_order_and_not_swapped(tmp_path):
    rows = [" time v(c)"] + [f" {n * 1e-9:g} {1.8 if n % 4 in (1, 2) else 0}" for n in range(12)]
    waves = Waves.read(write(tmp_path, "\n".join(rows) + "\n"))
    rises = waves.crossings("v(c)", 0.9)
    falls = waves.crossings("v(c)", 0.9, rising=False)
    assert rises == [pytest.approx(0.5e-9), pytest.approx(4.5e-9), pytest.approx(8.5e-9)]
    assert falls == [pytest.approx(2.5e-9), pytest.approx(6.5e-9), pytest.approx(10.5e-9)]


def test_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        Waves.read(tmp_path / "none.txt")
    with pytest.raises(ValueError, match="empty"):
        Waves.read(write(tmp_path, ""))
    with pytest.raises(ValueError, match="naming time"):
        Waves.read(write(tmp_path, "0 1\n1 2\n"))
    with pytest.raises(ValueError, match="2 values for 3"):
        Waves.read(write(tmp_path, "time a b\n0 1 2\n1 2\n"))
    with pytest.raises(ValueError, match="not a number"):
        Waves.read(write(tmp_path, "time a\n0 1\n1 x\n"))
    with pytest.raises(ValueError, match="backwards"):
        Waves.read(write(tmp_path, "time a\n1 1\n0 2\n"))
    waves = Waves.read(write(tmp_path, "time a\n0 1\n1 2\n"))
    with pytest.raises(ValueError, match="no waveform"):
        waves["b"]
    with pytest.raises(ValueError, match="outside the run"):
        waves.at("a", 2)


def test_other_scale(tmp_path):
    waves = Waves.read(write(tmp_path, "v-sweep i(v1)\n0 1e-9\n0.5 2e-6\n"), scale="v-sweep")
    assert waves.time == [0.0, 0.5]
    assert waves["i(v1)"] == [1e-9, 2e-6]
    with pytest.raises(ValueError, match="naming v-sweep"):
        Waves.read(write(tmp_path, "time a\n0 1\n1 2\n"), scale="v-sweep")
