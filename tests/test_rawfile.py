# Tests of the ngspice raw-file reader
import math
import shutil
import string
import struct
from pathlib import Path

import numpy as np
import pytest

from fivmin.sim.rawfile import Plot, RawError, read_raw, read_vectors

CASES = Path(__file__).parent / "cases"


# Synthetic raw files, written here byte by byte as ngspice 45 writes them

def raw_plot(variables, columns, *, complex_values=False, name="Transient Analysis",
             title="synthetic deck", flags=None, variable_count=None, point_count=None,
             indices=None, extra_lines=("Command: ngspice-45, Build test",), variable_extra=None):
    """Header and data of one binary plot.

    variables: [(name, type), ...]; columns: one sequence of values per variable.
    The keyword arguments override header fields so that a test can damage them.
    """
    points = len(columns[0]) if columns else 0
    flags = flags if flags is not None else ("complex" if complex_values else "real")
    lines = [f"Title: {title}", "Date: Tue Dec 22 07:17:24  2026"]
    lines += list(extra_lines)
    lines += [
        f"Plotname: {name}",
        f"Flags: {flags}",
        f"No. Variables: {len(variables) if variable_count is None else variable_count}",
        f"No. Points: {points if point_count is None else point_count}",
        "Variables:",
    ]
    for position, (variable, kind) in enumerate(variables):
        index = position if indices is None else indices[position]
        extra = (variable_extra or {}).get(variable, "")
        lines.append(f"\t{index}\t{variable}\t{kind}{extra}")
    lines.append("Binary:")
    blob = bytearray(("\n".join(lines) + "\n").encode("ascii"))
    for point in range(points):
        for column in columns:
            value = column[point]
            if complex_values:
                blob += struct.pack("<dd", complex(value).real, complex(value).imag)
            else:
                blob += struct.pack("<d", float(value))
    return bytes(blob)


REAL_VARIABLES = [("time", "time"), ("v(a)", "voltage"), ("v(b)", "voltage"), ("i(vdd)", "current")]
REAL_COLUMNS = [
    [0.0, 1e-12, 2.5e-12, 1e-9, 3.0000000000000004e-9],
    [0.1, -0.0, 5e-324, 1e300, 1.2345678901234567],
    [math.pi, math.e, -1.5, float("inf"), float("nan")],
    [-1e-6, 2.2250738585072014e-308, 0.3, -0.7, 1.0 / 3.0],
]
COMPLEX_VARIABLES = [("frequency", "frequency"), ("v(out)", "voltage"), ("v(in)", "voltage")]
COMPLEX_COLUMNS = [
    [1e3 + 0j, 1e4 + 0j, 1e5 + 0j],
    [0.5 - 0.25j, -1e-300 + 3.75j, 1.0 / 3.0 - 2.0j / 7.0],
    [1 + 0j, -0.0 - 0.0j, 1e200 - 1e-200j],
]


def write(tmp_path, blob, name="test.raw"):
    path = tmp_path / name
    path.write_bytes(blob)
    return path


def real_file(tmp_path, **overrides):
    return write(tmp_path, raw_plot(REAL_VARIABLES, REAL_COLUMNS, **overrides))


def test_real_plot_values_exact(tmp_path):
    path = write(tmp_path, raw_plot(REAL_VARIABLES, REAL_COLUMNS, variable_extra={"time": " grid=2"}))
    plots = read_raw(path)
    assert len(plots) == 1
    plot = plots[0]
    assert isinstance(plot, Plot)
    assert (plot.title, plot.name, plot.flags) == ("synthetic deck", "Transient Analysis", "real")
    assert plot.variables == REAL_VARIABLES
    assert list(plot.data) == [name for name, _ in REAL_VARIABLES]
    for (name, _), column in zip(REAL_VARIABLES, REAL_COLUMNS):
        array = plot.vector(name)
        assert array.dtype == np.float64
        np.testing.assert_array_equal(array, np.array(column))
        assert np.array_equal(np.signbit(array), np.signbit(column))
        np.testing.assert_array_equal(plot.data[name], np.array(column))


def test_vector_lookup_ignores_case_only(tmp_path):
    plot = read_raw(real_file(tmp_path))[0]
    np.testing.assert_array_equal(plot.vector("V(A)"), np.array(REAL_COLUMNS[1]))
    np.testing.assert_array_equal(plot.vector("I(VDD)"), np.array(REAL_COLUMNS[3]))
    with pytest.raises(RawError):
        plot.vector("a")
    with pytest.raises(RawError):
        plot.vector("v(a) ")


def test_complex_plot_values_exact(tmp_path):
    path = write(tmp_path, raw_plot(COMPLEX_VARIABLES, COMPLEX_COLUMNS, complex_values=True, name="AC Analysis"))
    plot = read_raw(path)[0]
    assert (plot.name, plot.flags) == ("AC Analysis", "complex")
    assert plot.variables == COMPLEX_VARIABLES
    for (name, _), column in zip(COMPLEX_VARIABLES, COMPLEX_COLUMNS):
        array = plot.vector(name)
        assert array.dtype == np.complex128
        np.testing.assert_array_equal(array, np.array(column, dtype=complex))
        np.testing.assert_array_equal(array.real, [value.real for value in column])
        np.testing.assert_array_equal(array.imag, [value.imag for value in column])


def test_two_plots_in_one_file(tmp_path):
    first = raw_plot(REAL_VARIABLES, REAL_COLUMNS, title="two plots")
    second = raw_plot(COMPLEX_VARIABLES, COMPLEX_COLUMNS, complex_values=True, name="AC Analysis",
                      title="two plots", variable_extra={"frequency": " grid=3"})
    path = write(tmp_path, first + second)
    plots = read_raw(path)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.flags for plot in plots] == ["real", "complex"]
    np.testing.assert_array_equal(plots[0].vector("v(b)"), np.array(REAL_COLUMNS[2]))
    np.testing.assert_array_equal(plots[1].vector("v(out)"), np.array(COMPLEX_COLUMNS[1]))

    last = read_vectors(path, ["v(out)", "FREQUENCY"])
    assert list(last) == ["v(out)", "FREQUENCY"]
    np.testing.assert_array_equal(last["v(out)"], np.array(COMPLEX_COLUMNS[1]))
    np.testing.assert_array_equal(last["FREQUENCY"], np.array(COMPLEX_COLUMNS[0]))
    first_vectors = read_vectors(path, ["time", "v(a)"], plot=0)
    np.testing.assert_array_equal(first_vectors["time"], np.array(REAL_COLUMNS[0]))
    np.testing.assert_array_equal(first_vectors["v(a)"], np.array(REAL_COLUMNS[1]))
    with pytest.raises(RawError, match="v\\(out\\)"):
        read_vectors(path, ["v(out)"], plot=0)
    with pytest.raises(RawError, match="2"):
        read_vectors(path, ["v(a)"], plot=2)


def test_flags_with_more_words_and_other_header_lines(tmp_path):
    path = real_file(tmp_path, flags="real padded",
                     extra_lines=("Command: ngspice-45", "Option: something else"))
    plot = read_raw(path)[0]
    assert plot.flags == "real padded"
    np.testing.assert_array_equal(plot.vector("v(a)"), np.array(REAL_COLUMNS[1]))


def test_repeated_name_as_ngspice_writes_it(tmp_path):
    # `write out.raw v(a) v(a)` lists the vector twice under one name
    variables = [("time", "time"), ("v(a)", "voltage"), ("v(a)", "voltage"), ("v(b)", "voltage")]
    columns = [REAL_COLUMNS[0], REAL_COLUMNS[1], REAL_COLUMNS[1], REAL_COLUMNS[3]]
    plot = read_raw(write(tmp_path, raw_plot(variables, columns)))[0]
    assert plot.variables == variables
    np.testing.assert_array_equal(plot.vector("v(a)"), np.array(REAL_COLUMNS[1]))
    np.testing.assert_array_equal(plot.vector("v(b)"), np.array(REAL_COLUMNS[3]))


def test_no_points(tmp_path):
    plot = read_raw(write(tmp_path, raw_plot(REAL_VARIABLES, [[] for _ in REAL_VARIABLES])))[0]
    assert all(len(plot.vector(name)) == 0 for name, _ in REAL_VARIABLES)


# Error cases: each raises RawError and nothing is returned

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(RawError, match="missing"):
        read_vectors(tmp_path / "absent.raw", ["v(a)"])


def test_empty_file(tmp_path):
    with pytest.raises(RawError, match="empty"):
        read_raw(write(tmp_path, b""))


@pytest.mark.parametrize("complex_values", [False, True])
def test_truncated_by_one_byte(tmp_path, complex_values):
    if complex_values:
        blob = raw_plot(COMPLEX_VARIABLES, COMPLEX_COLUMNS, complex_values=True)
    else:
        blob = raw_plot(REAL_VARIABLES, REAL_COLUMNS)
    read_raw(write(tmp_path, blob))  # whole, it reads
    path = write(tmp_path, blob[:-1])
    with pytest.raises(RawError, match="cut short"):
        read_raw(path)
    with pytest.raises(RawError, match="cut short"):
        read_vectors(path, ["time" if not complex_values else "frequency"])


def test_second_plot_truncated_gives_no_partial_result(tmp_path):
    blob = raw_plot(REAL_VARIABLES, REAL_COLUMNS) + raw_plot(REAL_VARIABLES, REAL_COLUMNS)
    path = write(tmp_path, blob[:-1])
    with pytest.raises(RawError, match="plot 2.*cut short"):
        read_raw(path)
    with pytest.raises(RawError):
        read_vectors(path, ["v(a)"], plot=0)


def test_more_points_announced_than_written(tmp_path):
    with pytest.raises(RawError, match="cut short"):
        read_raw(real_file(tmp_path, point_count=len(REAL_COLUMNS[0]) + 1))


def test_fewer_points_announced_than_written(tmp_path):
    # the surplus data is not a header: the file is damaged
    with pytest.raises(RawError):
        read_raw(real_file(tmp_path, point_count=len(REAL_COLUMNS[0]) - 1))


@pytest.mark.parametrize("count", [len(REAL_VARIABLES) - 1, len(REAL_VARIABLES) + 1])
def test_wrong_variable_count(tmp_path, count):
    with pytest.raises(RawError, match="variables"):
        read_raw(real_file(tmp_path, variable_count=count))


@pytest.mark.parametrize("indices", [[0, 2, 1, 3], [1, 2, 3, 4], [0, 1, 1, 2]])
def test_index_out_of_order(tmp_path, indices):
    with pytest.raises(RawError, match="index"):
        read_raw(real_file(tmp_path, indices=indices))


def test_missing_vector_names_the_available_ones(tmp_path):
    path = real_file(tmp_path)
    with pytest.raises(RawError) as caught:
        read_vectors(path, ["v(a)", "v(q)"])
    message = str(caught.value)
    assert "v(q)" in message
    for name, _ in REAL_VARIABLES:
        assert name in message
    with pytest.raises(RawError, match="v\\(q\\)"):
        read_raw(path)[0].vector("v(q)")


def garble(blob, old, new):
    assert old in blob
    return blob.replace(old, new, 1)


GARBLINGS = {
    "points not a number": (b"No. Points: 5", b"No. Points: five"),
    "variables not a number": (b"No. Variables: 4", b"No. Variables: 4.5"),
    "negative points": (b"No. Points: 5", b"No. Points: -5"),
    "flags missing": (b"Flags: real\n", b""),
    "plotname missing": (b"Plotname: Transient Analysis\n", b""),
    "title missing": (b"Title: synthetic deck\n", b""),
    "points missing": (b"No. Points: 5\n", b""),
    "flags unknown": (b"Flags: real", b"Flags: banana"),
    "line without colon": (b"Command: ngspice-45, Build test", b"Command ngspice-45 Build test"),
    "variables line missing": (b"Variables:\n", b""),
    "binary marker missing": (b"Binary:\n", b""),
    "variable line short": (b"\t1\tv(a)\tvoltage", b"\t1\tv(a)"),
    "variable index not a number": (b"\t1\tv(a)\tvoltage", b"\tone\tv(a)\tvoltage"),
    "ascii values": (b"Binary:\n", b"Values:\n"),
    "binary text file": (b"Title:", b"\x00\x01\x02\xff"),
}


@pytest.mark.parametrize("case", sorted(GARBLINGS))
def test_garbled_header(tmp_path, case):
    old, new = GARBLINGS[case]
    blob = garble(raw_plot(REAL_VARIABLES, REAL_COLUMNS), old, new)
    with pytest.raises(RawError):
        read_raw(write(tmp_path, blob))


def test_header_cut_short(tmp_path):
    blob = raw_plot(REAL_VARIABLES, REAL_COLUMNS)
    with pytest.raises(RawError):
        read_raw(write(tmp_path, blob[:blob.index(b"Variables:")]))


def test_trailing_garbage_after_last_plot(tmp_path):
    with pytest.raises(RawError):
        read_raw(write(tmp_path, raw_plot(REAL_VARIABLES, REAL_COLUMNS) + b"junk"))


# Round trip through ngspice: a deck of known sources, checked by value

ROUNDTRIP = {
    "tstep": 1e-9, "tstop": 4e-6, "tmax": 5e-9,
    "dc_level": 0.35,
    "pwl_v0": 0.1, "pwl_t1": 1e-6, "pwl_v1": 0.9, "pwl_t2": 2.5e-6, "pwl_v2": 0.2,
    "sin_vo": 0.6, "sin_va": 0.25, "sin_freq": 1.5e6, "sin_td": 2e-7, "sin_phase": 30.0,
    "pulse_v1": 0.05, "pulse_v2": 1.1, "pulse_td": 3e-7, "pulse_tr": 5e-8, "pulse_tf": 8e-8,
    "pulse_pw": 4e-7, "pulse_per": 1e-6,
    "r_lp": 1e3, "c_lp": 1e-9, "c_hp": 4.7e-10, "r_hp": 2.2e3,
    "ac_points": 10, "ac_fstart": 1e3, "ac_fstop": 1e8,
}
TRAN_VECTORS = ("v(n1)", "v(n2)", "v(n3)", "v(n4)")
AC_VECTORS = ("v(in)", "v(lp)", "v(hp)")
# The sources are evaluated exactly at the stored time points; only rounding is allowed
VOLT_TOLERANCE = 1e-12
AC_RELATIVE_TOLERANCE = 1e-12


def expected_transient(name, time, p=ROUNDTRIP):
    """Analytic value of each source at the given times (ngspice's definitions)."""
    if name == "v(n1)":
        return np.full_like(time, p["dc_level"])
    if name == "v(n2)":
        return np.interp(time, [0.0, p["pwl_t1"], p["pwl_t2"], p["tstop"]],
                         [p["pwl_v0"], p["pwl_v1"], p["pwl_v2"], p["pwl_v2"]])
    if name == "v(n3)":
        phase = math.radians(p["sin_phase"])
        since = time - p["sin_td"]
        running = p["sin_vo"] + p["sin_va"] * np.sin(2 * math.pi * p["sin_freq"] * since + phase)
        return np.where(since <= 0, p["sin_vo"] + p["sin_va"] * math.sin(phase), running)
    if name == "v(n4)":
        low, high = p["pulse_v1"], p["pulse_v2"]
        rise, width, fall = p["pulse_tr"], p["pulse_pw"], p["pulse_tf"]
        since = time - p["pulse_td"]
        phase = np.where(since > 0, np.mod(since, p["pulse_per"]), -1.0)
        return np.select(
            [phase <= 0, phase < rise, phase <= rise + width, phase < rise + width + fall],
            [low, low + (high - low) * phase / rise, high,
             high + (low - high) * (phase - rise - width) / fall],
            default=low)
    raise KeyError(name)


def expected_ac(name, frequency, p=ROUNDTRIP):
    """Transfer from the unit AC source to each net, worked by hand."""
    omega = 2 * math.pi * frequency
    if name == "v(in)":
        return np.ones_like(frequency, dtype=complex)
    if name == "v(lp)":
        return 1 / (1 + 1j * omega * p["r_lp"] * p["c_lp"])
    if name == "v(hp)":
        tau = 1j * omega * p["r_hp"] * p["c_hp"]
        return tau / (1 + tau)
    raise KeyError(name)


def roundtrip_deck(parameters=ROUNDTRIP):
    template = string.Template((CASES / "raw_roundtrip.sp").read_text())
    return template.substitute({key: repr(float(value)) if isinstance(value, float) else str(value)
                                for key, value in parameters.items()})


def test_roundtrip_waveforms_differ_from_each_other():
    # the check below can only catch a neighbouring vector if every pair differs
    time = np.linspace(0, ROUNDTRIP["tstop"], 4001)
    waves = {name: expected_transient(name, time) for name in TRAN_VECTORS}
    waves["time"] = time
    names = list(waves)
    for first in names:
        for second in names:
            if first != second:
                assert np.max(np.abs(waves[first] - waves[second])) > 1000 * VOLT_TOLERANCE


@pytest.fixture(scope="module")
def roundtrip_raw(tmp_path_factory):
    assert shutil.which("ngspice") is not None, "ngspice is not on the path"
    from fivmin.sim.jobs import run_deck
    folder = tmp_path_factory.mktemp("raw_roundtrip")
    return run_deck(roundtrip_deck(), folder, name="raw_roundtrip")


@pytest.mark.ngspice
def test_roundtrip_plots(roundtrip_raw):
    plots = read_raw(roundtrip_raw)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.flags.split()[0] for plot in plots] == ["real", "complex"]
    assert [name for name, _ in plots[0].variables] == ["time", *TRAN_VECTORS]
    assert [name for name, _ in plots[1].variables] == ["frequency", *AC_VECTORS]


@pytest.mark.ngspice
def test_roundtrip_transient(roundtrip_raw):
    vectors = read_vectors(roundtrip_raw, ["time", *TRAN_VECTORS], plot=0)
    time = vectors["time"]
    for name in TRAN_VECTORS:
        assert vectors[name].dtype == np.float64
        error = np.abs(vectors[name] - expected_transient(name, time))
        worst = int(np.argmax(error))
        assert error[worst] <= VOLT_TOLERANCE, (
            f"{name} differs from its source by {error[worst]:.3g} V at t = {time[worst]:.6g} s "
            f"(read {vectors[name][worst]!r}, expected {expected_transient(name, time)[worst]!r})")

    # the time points are the simulator's own: from 0 to tstop, no step above tmax
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(ROUNDTRIP["tstop"], rel=1e-12)
    steps = np.diff(time)
    assert np.all(steps > 0)
    assert np.max(steps) <= ROUNDTRIP["tmax"] * (1 + 1e-9)
    assert len(time) >= ROUNDTRIP["tstop"] / ROUNDTRIP["tmax"]


@pytest.mark.ngspice
def test_roundtrip_ac(roundtrip_raw):
    vectors = read_vectors(roundtrip_raw, ["frequency", *AC_VECTORS])
    frequency = vectors["frequency"]
    assert frequency.dtype == np.complex128
    assert np.all(frequency.imag == 0)
    frequency = frequency.real
    decades = math.log10(ROUNDTRIP["ac_fstop"] / ROUNDTRIP["ac_fstart"])
    grid = ROUNDTRIP["ac_fstart"] * 10 ** (np.arange(len(frequency)) / ROUNDTRIP["ac_points"])
    assert len(frequency) == round(decades * ROUNDTRIP["ac_points"]) + 1
    np.testing.assert_allclose(frequency, grid, rtol=1e-9)
    for name in AC_VECTORS:
        assert vectors[name].dtype == np.complex128
        expected = expected_ac(name, frequency)
        error = np.abs(vectors[name] - expected) / np.abs(expected)
        worst = int(np.argmax(error))
        assert error[worst] <= AC_RELATIVE_TOLERANCE, (
            f"{name} differs from its transfer function by {error[worst]:.3g} (relative) "
            f"at f = {frequency[worst]:.6g} Hz (read {vectors[name][worst]!r}, expected {expected[worst]!r})")
