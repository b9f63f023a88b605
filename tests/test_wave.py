import numpy as np
import pytest

from hawserclock.wave import WaveError, crossings, read_wrdata, sample


def write(tmp_path, text, name="w.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_paired_columns_without_header(tmp_path):
    path = write(tmp_path, " 0 1 0 5\n 1e-9 2 1e-9 6\n 2e-9 3 2e-9 7\n")
    traces = read_wrdata(path, ["a", "b"])
    assert np.allclose(traces.time, [0, 1e-9, 2e-9])
    assert np.allclose(traces["a"], [1, 2, 3])
    assert np.allclose(traces.b, [5, 6, 7])


def test_single_scale_with_header(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 5\n 1 2 6\n")
    traces = read_wrdata(path)
    assert list(traces) == ["v(a)", "v(b)"]
    assert np.allclose(traces["v(b)"], [5, 6])


def test_header_names_must_agree(tmp_path):
    path = write(tmp_path, " time v(a) time v(b)\n 0 1 0 5\n 1 2 1 6\n")
    assert np.allclose(read_wrdata(path, ["V(a)", "v(b)"])["V(a)"], [1, 2])
    with pytest.raises(WaveError):
        read_wrdata(path, ["v(b)", "v(a)"])


def test_duplicate_time_point_collapsed(tmp_path):
    path = write(tmp_path, "0 1\n1 2\n1 3\n2 4\n")
    traces = read_wrdata(path, ["a"])
    assert np.allclose(traces.time, [0, 1, 2])
    assert np.allclose(traces.a, [1, 3, 4])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 1 0 2\n1 2 1\n",
    "0 1\n1 x\n",
    "0 1\n2 2\n1 3\n",
    "0 1 0 2\n1 2 1.5 3\n",
    "0 nan\n1 2\n",
    "time v(a)\n",
])
def test_garbled_files_raise(tmp_path, text):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, text), ["a"])


def test_missing_file_and_names(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, "0 1\n1 2\n"))
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, "0 1 2 3 4\n1 2 3 4 5\n"), ["a", "b"])


def test_crossings_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert np.allclose(crossings(time, value, 0.5, "rise"), [0.25])
    assert np.allclose(crossings(time, value, 0.5, "fall"), [2.75])
    assert np.allclose(crossings(time, value, 1.5), [0.75, 2.25])
    with pytest.raises(WaveError):
        crossings(time, value, 0.5, "up")


def test_sample_inside_only():
    assert np.allclose(sample([0, 2], [0, 4], [0.5, 1.5]), [1, 3])
    with pytest.raises(WaveError):
        sample([0, 2], [0, 4], [2.5])
