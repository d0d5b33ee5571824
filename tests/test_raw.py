# ============================================================================
# test_raw.py  raw reader on good, truncated and garbled files
# ============================================================================
import numpy as np
import pytest

from atrium_lo import raw


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_known_sine(sine_raw, kind):
    plot = raw.read(sine_raw[kind])
    time = plot["time"].real
    value = plot["v(i)"].real
    assert time[-1] == pytest.approx(10e-9)
    expected = 0.4 * np.sin(2 * np.pi * 1e9 * time + np.pi / 2)
    assert np.max(np.abs(value - expected)) < 2e-3


def test_binary_and_ascii_agree(sine_raw):
    binary = raw.read(sine_raw["binary"])
    ascii_plot = raw.read(sine_raw["ascii"])
    assert np.allclose(binary["v(q)"], ascii_plot["v(q)"], atol=1e-6)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_file_fails(sine_raw, kind, tmp_path):
    data = sine_raw[kind].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: int(len(data) * 0.7)])
    with pytest.raises(raw.RawError, match="truncated|garbled"):
        raw.read(cut)


def test_garbled_header_fails(sine_raw, tmp_path):
    data = sine_raw["binary"].read_bytes().replace(b"No. Points:", b"No. Pints:", 1)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(raw.RawError, match="no. points"):
        raw.read(bad)


def test_garbled_value_fails(sine_raw, tmp_path):
    text = sine_raw["ascii"].read_text()
    head, values = text.split("Values:\n", 1)
    lines = values.split("\n")
    lines[7] = "\tnot-a-number"
    bad = tmp_path / "bad.raw"
    bad.write_text(head + "Values:\n" + "\n".join(lines))
    with pytest.raises(raw.RawError, match="not a number"):
        raw.read(bad)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(raw.RawError, match="does not exist"):
        raw.read(tmp_path / "none.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(empty)


def test_missing_vector_is_named(sine_raw):
    with pytest.raises(raw.RawError, match="no vector 'v\\(x\\)'"):
        raw.read(sine_raw["binary"])["v(x)"]
