import pytest

from sustrim.memory import available_gb, wait_for_memory


def write(tmp_path, kilobytes):
    path = tmp_path / "meminfo"
    path.write_text(f"MemTotal:       24000000 kB\nMemFree:         1000000 kB\nMemAvailable:   {kilobytes} kB\n")
    return path


def test_available_memory_in_gigabytes(tmp_path):
    assert available_gb(write(tmp_path, 3 * 1024**2)) == pytest.approx(3.0)


def test_missing_or_garbled_line_fails(tmp_path):
    path = tmp_path / "meminfo"
    path.write_text("MemTotal:       24000000 kB\n")
    with pytest.raises(ValueError, match="no MemAvailable"):
        available_gb(path)
    path.write_text("MemAvailable:   lots\n")
    with pytest.raises(ValueError, match="unexpected line"):
        available_gb(path)


def test_no_wait_when_memory_is_free(tmp_path):
    pauses = []
    assert wait_for_memory(2.0, meminfo=write(tmp_path, 3 * 1024**2), sleep=pauses.append) == 0
    assert pauses == []


def test_waits_until_memory_frees(tmp_path):
    path = write(tmp_path, 1024**2)

    def sleep(seconds):
        if len(pauses) == 2:
            write(tmp_path, 8 * 1024**2)
        pauses.append(seconds)

    pauses = []
    assert wait_for_memory(6.0, pause=5.0, meminfo=path, sleep=sleep) == 3
    assert pauses == [5.0, 5.0, 5.0]


def test_gives_up_after_its_checks(tmp_path):
    pauses = []
    assert wait_for_memory(6.0, checks=4, meminfo=write(tmp_path, 1024**2), sleep=pauses.append) == 4
    assert len(pauses) == 4
