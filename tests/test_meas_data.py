# Bench data readers

import numpy as np
import pytest

from meas.data import MeasError, emit, read_columns, read_complex, read_table, read_wave


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_paired_wave(tmp_path):
    path = write(tmp_path, "w.txt", " 0 1 0 5 \n 1e-9 2 1e-9 6 \n 2e-9 3 2e-9 7 \n")
    t, (a, b) = read_wave(path, count=2)
    assert np.allclose(t, [0, 1e-9, 2e-9])
    assert np.allclose(a, [1, 2, 3]) and np.allclose(b, [5, 6, 7])


def test_single_scale_wave(tmp_path):
    path = write(tmp_path, "w.txt", "0 1 5\n1 2 6\n2 3 7\n")
    t, (a, b) = read_wave(path)
    assert np.allclose(a, [1, 2, 3]) and np.allclose(b, [5, 6, 7])


def test_named_wave(tmp_path):
    path = write(tmp_path, "w.txt", " time v(a) time v(b)\n0 1 0 5\n1 2 1 6\n")
    t, vectors = read_wave(path)
    assert len(vectors) == 2 and np.allclose(vectors[1], [5, 6])


def test_wave_count_checked(tmp_path):
    path = write(tmp_path, "w.txt", "0 1 0 5\n1 2 1 6\n")
    with pytest.raises(MeasError, match="expected 1"):
        read_wave(path, count=1)


def test_wave_time_backwards(tmp_path):
    path = write(tmp_path, "w.txt", "0 1\n2 2\n1 3\n")
    with pytest.raises(MeasError, match="backwards"):
        read_wave(path)


def test_wave_time_columns_differ(tmp_path):
    path = write(tmp_path, "w.txt", " time v(a) time v(b)\n0 1 0 5\n1 2 1.5 6\n")
    with pytest.raises(MeasError, match="differ"):
        read_wave(path)


def test_complex_layouts(tmp_path):
    paired = write(tmp_path, "p.txt", "1 1 2 1 3 4\n10 5 6 10 7 8\n")
    f, (x, y) = read_complex(paired)
    assert np.allclose(x, [1 + 2j, 5 + 6j]) and np.allclose(y, [3 + 4j, 7 + 8j])
    single = write(tmp_path, "s.txt", "1 1 2 3 4\n10 5 6 7 8\n")
    f, (x, y) = read_complex(single)
    assert np.allclose(y, [3 + 4j, 7 + 8j])
    odd = write(tmp_path, "o.txt", "1 1 2 3\n10 5 6 7\n")
    with pytest.raises(MeasError, match="no layout"):
        read_complex(odd)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("   \n\n", "empty"),
        ("time v(a)\n", "no data"),
        ("0 1\n1 2\n2\n", "truncated"),
        ("0 1\n1 2\n2 3.0e-\n", "not a number"),
        ("0 1\n1 2 3\n2 3\n", "fields"),
        ("0 1\n1 nan\n2 3\n", "nan"),
        ("0 1\n1 -inf\n2 3\n", "inf"),
        ("0 1\n1 abc\n", "not a number"),
        ("0 abc\n1 2\n2 3\n", "not a number"),
    ],
)
def test_bad_tables_fail(tmp_path, text, message):
    path = write(tmp_path, "bad.txt", text)
    with pytest.raises(MeasError, match=message):
        read_wave(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"\x00\x01\xff\xfe binary")
    with pytest.raises(MeasError, match="not a text table"):
        read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        read_table(tmp_path / "absent.txt")


def test_columns_by_name(tmp_path):
    path = write(tmp_path, "t.csv", "name,kind,value\na,vrms,1e-6\nb,ktc,2e-12\n")
    columns = read_columns(path, ["value"], text=["name", "kind"])
    assert columns["name"] == ["a", "b"] and np.allclose(columns["value"], [1e-6, 2e-12])
    with pytest.raises(MeasError, match="'gain' is missing"):
        read_columns(path, ["gain"])
    assert "gain" not in read_columns(path, ["value"], optional=["gain"])


def test_columns_need_header(tmp_path):
    path = write(tmp_path, "t.csv", "1,2\n3,4\n")
    with pytest.raises(MeasError, match="no header"):
        read_columns(path, ["x"])


def test_empty_csv_field_fails(tmp_path):
    path = write(tmp_path, "t.csv", "row,col,vdiff\n1,2,\n")
    with pytest.raises(MeasError, match="not a number"):
        read_columns(path, ["row", "col", "vdiff"])


def test_emit_refuses_non_finite(capsys):
    emit("gain_db", 12.5)
    assert capsys.readouterr().out == "gain_db = 12.5\n"
    with pytest.raises(MeasError):
        emit("gain_db", float("nan"))
    with pytest.raises(MeasError):
        emit("bad name", 1.0)


def test_tool_without_run_folder_fails(meas_tool):
    result = meas_tool("settle", "--start", "1e-9")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "settle_ns" not in result.stdout
