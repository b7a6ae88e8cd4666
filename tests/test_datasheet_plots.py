# ----------------------------------------------------------------------------
# test_datasheet_plots.py : run folder reading of the datasheet plots
# ----------------------------------------------------------------------------

import hashlib
import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from isocan import MeasurementError, post, wake_figures
from isocan.rf import BAND, CENTRE, STABILITY_BAND

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CORNERS, BOUNDS = plots.read_limits()
ROWS = {"gain_min_db": "gain", "nf_max_db": "nf", "s11_max_db": "s11",
        "mu_min": "mu", "mu_prime_min": "mu_prime"}


# ============================================================================
# Run folder from the reader samples
# ============================================================================

def write_wrdata(path, scale_name, scale, columns):
    names, data = [scale_name], [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    header = " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, np.column_stack(data), fmt="% .8e", header=header, comments=" ")


def level(time, edges, start_high=False):
    """Logic level of 1.2 V that toggles at each edge."""
    high = np.full_like(time, start_high, dtype=bool)
    for edge in edges:
        high ^= time >= edge
    return 1.2 * high


def wake_folder(folder, settled_db=12.0, with_fc=True):
    """Synthetic wake run: PD released at 101 ns, READY at 350 ns, gain settling from en."""
    start = plots.tone_start()
    period = 1 / CENTRE
    time = np.concatenate((np.arange(0, start, 0.5e-9), np.arange(start, 800e-9 + period / 16, period / 8)))
    emf = np.where(time >= start, 2e-3 * np.sin(2 * np.pi * CENTRE * (time - start)), 0.0)
    gain = 10 ** (settled_db / 20) * (1 - np.exp(-np.clip(time - 125e-9, 0, None) / 30e-9))
    columns = {
        "v(emf)": emf,
        "v(rfout)": gain * emf / 2,
        "v(pd)": level(time, [101e-9], start_high=True),
        "v(ready)": level(time, [350e-9]),
        "i(vdda)": np.full_like(time, -8e-3),
        "i(vddd)": np.full_like(time, -1e-4),
        "v(xdut.en)": level(time, [125e-9]),
    }
    if with_fc:
        columns["v(xdut.fc)"] = level(time, [125e-9, 225e-9])
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "wake.dat", "time", time, columns)
    write_wrdata(folder / "settled.dat", "frequency", np.array([CENTRE]),
                 {"v(emf)": np.array([1 + 0j]), "v(rfout)": np.array([10 ** (settled_db / 20) / 2 + 0j])})

    table = plots.read_wrdata(folder / "wake.dat")
    figures = wake_figures(time, table["v(rfout)"], table["v(emf)"], table["v(pd)"], table["v(ready)"],
                           0.6, settled_db)
    return [("ready", f"{figures.ready_ns:.3f}"), ("wake_gain", f"{figures.gain_error_db:.4f}")]


def write_values(run, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},,schematic" for row, where, value in rows]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def sample_run(tmp_path_factory):
    """Every corner holds the reader samples, and values.csv holds what post.py prints for them."""
    run = tmp_path_factory.mktemp("run")
    rows = []
    for corner in CORNERS:
        for bench in ("ac", "noise", "sp"):
            folder = run / "spec" / bench / corner.name
            folder.mkdir(parents=True)
            shutil.copy(CASES / f"{bench}.dat", folder)
            if bench == "ac":
                shutil.copy(CASES / "ac_2g4.dat", folder)
            with pytest.MonkeyPatch.context() as patch:
                patch.setenv("SIGNOFF_TEMP", str(corner.celsius))
                figures = post.BENCHES[bench](folder)
            rows += [(ROWS[name], corner.name, f"{value:.6g}") for name, value in figures if name in ROWS]
    rows += [(row, "tt", value) for row, value in wake_folder(run / "spec" / "wake" / "tt")]
    write_values(run, rows)
    (run / "report.json").write_text(json.dumps({"version": "test", "verdict": "PASS", "inputs": {}}))
    return run


@pytest.fixture
def copied_run(sample_run, tmp_path):
    return Path(shutil.copytree(sample_run, tmp_path / "run"))


def replace_value(run, row, where, value):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines = [f"{row},{where},{value},,schematic" if line.startswith(f"{row},{where},") else line
             for line in lines]
    path.write_text("\n".join(lines) + "\n")


# ============================================================================
# Reading
# ============================================================================

def test_every_corner_of_every_plot(sample_run):
    data = plots.collect(plots.read_run(sample_run), CORNERS, plots.NAMES)
    names = [corner.name for corner in CORNERS]
    for plot in ("gain", "nf", "s11", "stability"):
        assert list(data[plot]) == names
    for corner in names:
        points = data["gain"][corner][0]
        assert points[0] == BAND[0] and points[-1] == BAND[1]
        points = data["stability"][corner][0]
        assert points[0] == STABILITY_BAND[0] and points[-1] == STABILITY_BAND[1]


def test_gain_of_the_rc_sample(sample_run):
    points, gain, worst = plots.gain_curve(plots.read_run(sample_run), CORNERS[0])
    exact = -10 * np.log10(1 + (2 * np.pi * points * 25 * 1e-12) ** 2)
    assert gain == pytest.approx(exact, abs=2e-3)
    assert worst == pytest.approx(gain.min())


def test_noise_figure_follows_the_corner_temperature(sample_run):
    run = plots.read_run(sample_run)
    figures = {corner.name: plots.nf_curve(run, corner)[2] for corner in CORNERS}
    assert figures["ss_cold"] > figures["tt"] > figures["ss_hot"]


def test_wake_trace(sample_run):
    tt = next(corner for corner in CORNERS if corner.name == "tt")
    trace = plots.wake_trace(plots.read_run(sample_run), tt)
    assert list(trace.logic) == ["PD", "en", "fc", "READY"]
    assert 248.5 < trace.ready_ns < 249.5
    assert trace.envelope_starts[0] == pytest.approx(plots.tone_start())
    assert trace.envelope_db[-1] == pytest.approx(trace.settled_db, abs=1e-3)


# ============================================================================
# Missing or garbled data
# ============================================================================

@pytest.mark.parametrize("bench, corner", [("ac", "ss_cold"), ("noise", "ff_hot"), ("sp", "tt"),
                                           ("wake", "tt")])
def test_missing_corner(copied_run, bench, corner):
    shutil.rmtree(copied_run / "spec" / bench / corner)
    with pytest.raises(MeasurementError, match=f"no run folder for {bench} at {corner}"):
        plots.collect(plots.read_run(copied_run), CORNERS, plots.NAMES)


def test_missing_data_file(copied_run):
    (copied_run / "spec" / "sp" / "ff_cold" / "sp.dat").unlink()
    with pytest.raises(FileNotFoundError):
        plots.collect(plots.read_run(copied_run), CORNERS, ["s11"])


def test_garbled_data_file(copied_run):
    shutil.copy(CASES / "garbled.dat", copied_run / "spec" / "ac" / "ss_hot" / "ac.dat")
    with pytest.raises(MeasurementError, match="not a number"):
        plots.collect(plots.read_run(copied_run), CORNERS, ["gain"])


def test_wake_without_fc(copied_run):
    wake_folder(copied_run / "spec" / "wake" / "tt", with_fc=False)
    with pytest.raises(MeasurementError, match=r"no vector v\(xdut.fc\)"):
        plots.collect(plots.read_run(copied_run), CORNERS, ["wake"])


def test_data_from_another_run(copied_run):
    replace_value(copied_run, "mu_prime", "ss_hot", "1.5")
    with pytest.raises(MeasurementError, match="different runs"):
        plots.collect(plots.read_run(copied_run), CORNERS, ["stability"])


def test_missing_value_row(copied_run):
    path = copied_run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("nf,ff_cold,")))
    with pytest.raises(MeasurementError, match="no row nf at ff_cold"):
        plots.collect(plots.read_run(copied_run), CORNERS, ["nf"])


@pytest.mark.parametrize("text", ["", "{", "[]", '{"version": "1", "verdict": "PASS"}'])
def test_garbled_report(copied_run, text):
    (copied_run / "report.json").write_text(text)
    with pytest.raises(MeasurementError, match="report.json"):
        plots.read_run(copied_run)


def test_missing_run_folder(tmp_path):
    with pytest.raises(MeasurementError, match="no run folder"):
        plots.read_run(tmp_path / "absent")


# ============================================================================
# Provenance and output
# ============================================================================

def test_commit_label():
    clean = plots.commit_label({})
    assert clean and "+" not in clean
    sample = "tests/cases/ac.dat"
    digest = hashlib.sha256((ROOT / sample).read_bytes()).hexdigest()
    assert plots.commit_label({sample: digest}) == clean
    assert plots.commit_label({sample: "0" * 64}) == clean + "+dirty"
    assert plots.commit_label({"tests/cases/absent.dat": digest}) == clean + "+dirty"


def test_main_writes_every_plot(sample_run, tmp_path, capsys):
    assert plots.main([str(sample_run), str(tmp_path)]) == 0
    for name in plots.NAMES:
        png = tmp_path / f"datasheet_{name}.png"
        assert 0 < png.stat().st_size <= plots.MAX_BYTES
        assert b"verdict PASS" in png.read_bytes()


def test_main_writes_nothing_on_failure(copied_run, tmp_path, capsys):
    shutil.rmtree(copied_run / "spec" / "noise" / "ss_cold")
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(copied_run), str(out)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "noise at ss_cold" in error
    assert list(out.iterdir()) == []
