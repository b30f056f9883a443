# ============================================================================
# test_measure_records.py -- wrdata record reading, both layouts
# ============================================================================

import numpy
import pytest

from measure import read_record


def write_wrdata(path, scale, vectors, single_scale, names=None):
    """Write columns the way ngspice's wrdata does ("% .8e " per token)."""
    lines = []
    if names is not None:
        header = [names[0]] + names[1:] if single_scale else \
            [token for name in names[1:] for token in (names[0], name)]
        lines.append(" " + "".join(f"{name:<15} " for name in header))
    for row in range(scale.size):
        tokens = [scale[row]] + [vector[row] for vector in vectors] if single_scale else \
            [value for vector in vectors for value in (scale[row], vector[row])]
        lines.append("".join(f"{value: .8e} " for value in tokens))
    path.write_text("\n".join(lines) + "\n")


def ramp_and_sine():
    time = numpy.linspace(0.0, 1e-6, 201)
    ramp = -0.4 + 0.8 * time / 1e-6
    sine = 0.4 * numpy.sin(2 * numpy.pi * 3e6 * time)
    return time, ramp, sine


@pytest.mark.parametrize("single_scale", [False, True])
@pytest.mark.parametrize("vector_names", [False, True])
def test_ramp_and_sine_columns(tmp_path, single_scale, vector_names):
    time, ramp, sine = ramp_and_sine()
    path = tmp_path / "record.txt"
    names = ["time", "v(ramp)", "v(sine)"] if vector_names else None
    write_wrdata(path, time, [ramp, sine], single_scale, names)
    columns = read_record(path, ["time", "ramp", "sine"], single_scale=single_scale,
                          vector_names=vector_names)
    assert list(columns) == ["time", "ramp", "sine"]
    numpy.testing.assert_allclose(columns["time"], time, rtol=1e-8, atol=0)
    numpy.testing.assert_allclose(columns["ramp"], ramp, rtol=1e-8, atol=1e-15)
    numpy.testing.assert_allclose(columns["sine"], sine, rtol=1e-8, atol=1e-15)


def test_names_as_comma_string(tmp_path):
    time, ramp, _ = ramp_and_sine()
    path = tmp_path / "record.txt"
    write_wrdata(path, time, [ramp], single_scale=False)
    columns = read_record(path, "time,vin")
    numpy.testing.assert_allclose(columns["vin"], ramp, rtol=1e-8, atol=1e-15)


def test_layout_mismatch_fails(tmp_path):
    # Two vectors in pairs make four columns; single scale expects three.
    time, ramp, sine = ramp_and_sine()
    path = tmp_path / "record.txt"
    write_wrdata(path, time, [ramp, sine], single_scale=False)
    with pytest.raises(ValueError, match="columns"):
        read_record(path, ["time", "ramp", "sine"], single_scale=True)


@pytest.mark.parametrize("text, match", [
    ("", "no data"),
    ("\n\n", "no data"),
    (" 0.0  1.0 \n 1.0  abc \n", "non-numeric"),
    (" 0.0  1.0 \n 1.0 \n", "columns"),
    (" 0.0  1.0 \n 1.0  nan \n", "NaN"),
    (" 0.0  1.0 \n 1.0  -inf \n", "NaN"),
    (" 0.0  1.0 \n\n 1.0  2.0 \n", "blank line"),
    (" 0.0  1.0  0.0 \n", "columns"),
])
def test_garbled_records_fail(tmp_path, text, match):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        read_record(path, ["time", "vin"], single_scale=True)


def test_pair_scale_mismatch_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" 0.0  1.0  0.0  2.0 \n 1.0  1.0  1.5  2.0 \n")
    with pytest.raises(ValueError, match="scale column"):
        read_record(path, ["time", "a", "b"])


def test_header_count_mismatch_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time  v(a) \n 0.0  1.0  2.0 \n")
    with pytest.raises(ValueError, match="header"):
        read_record(path, ["time", "a", "b"], single_scale=True, vector_names=True)


def test_missing_file_and_bad_names_fail(tmp_path):
    with pytest.raises(ValueError, match="no such record"):
        read_record(tmp_path / "absent.txt", ["time", "vin"])
    path = tmp_path / "record.txt"
    path.write_text(" 0.0  1.0 \n")
    for names in (["time"], ["time", "time"], ["time", ""]):
        with pytest.raises(ValueError, match="names"):
            read_record(path, names, single_scale=True)
