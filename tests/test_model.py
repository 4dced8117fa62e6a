import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "model" / "achquad.sv"
KNOWN = CASES / "known.params"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# hand answers of known.params
ACCESS = (64 + 128 + 256 + 512 + 1024 + 2048) * 1e-12
SPLIT = 64e-6 * 512e-12 / 128e-15
MARGIN = SPLIT - 6 * 16e-3 - 32e-3
SWING = 64e-6 * 1e-9 / 128e-15
COLUMN = 16 * (128e-15 * 2.0 * 0.5 + 8e-15)
READ = (1024 + 512 + 256 + 4096 + 8192) * 1e-15 + COLUMN


def close(value):
    # approx alone allows 1e-12 absolute, which would pass any energy in joules
    return pytest.approx(value, rel=1e-9, abs=0)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and the model cannot be tested without it"
    return path


def compiled(folder, testbench):
    image = folder / f"{testbench}.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(MODEL),
                             str(CASES / f"{testbench}.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout + result.stderr == "", "iverilog warned:\n" + result.stderr
    return image


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compiled(tmp_path_factory.mktemp("model"), "achquad_tb")


@pytest.fixture(scope="module")
def margin_bench(tmp_path_factory):
    return compiled(tmp_path_factory.mktemp("margin"), "margin_tb")


def simulate(image, *arguments):
    return subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def figures(output):
    found = {}
    for name, value in FIGURE.findall(output):
        found.setdefault(name, []).append(float(value))
    return found


def run_known(bench, params):
    result = simulate(bench, f"+achquad_params={params}")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found.get("errors") == [0], result.stdout
    return found


def edited(tmp_path, replace=None, add=None):
    lines = KNOWN.read_text().splitlines()
    if replace:
        name, value = replace
        lines = [f"{name} {value}" if line.split()[:1] == [name] else line for line in lines]
    if add:
        lines.append(add)
    path = tmp_path / "edited.params"
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS
def test_known_figures(bench):
    found = run_known(bench, KNOWN)
    assert found["access_time"] == [close(ACCESS)]
    assert found["split_at_sae"] == [close(SPLIT)]
    assert found["read_margin"] == [close(MARGIN)]
    assert found["bitline_swing"] == [close(SWING)]
    assert found["column_energy"] == [close(COLUMN)]
    assert found["read_energy"] == [close(READ)]
    assert found["leakage_footered"] == [close(16 * 8e-9)]
    assert found["leakage_unfootered"] == [close(16 * 32e-9)]


def test_known_reads_and_energy(bench):
    found = run_known(bench, KNOWN)
    assert found["reads"] == [9]
    assert found["energy_total"] == [close(9 * READ)]


def test_q_settles_at_the_access_time(bench):
    found = run_known(bench, KNOWN)
    assert found["measured_access_ns"] == [pytest.approx(ACCESS * 1e9, abs=1e-6)] * 5


def test_swing_is_clipped_at_vdd(bench, tmp_path):
    found = run_known(bench, edited(tmp_path, replace=("t_wordline_on", "8e-9")))
    column = 16 * (128e-15 * 2.0 * 2.0 + 8e-15)
    assert found["bitline_swing"] == [close(2.0)]
    assert found["read_energy"] == [close(READ - COLUMN + column)]


# READ MARGIN
def run_margin(margin_bench, params):
    result = simulate(margin_bench, f"+achquad_params={params}")
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout), result.stdout + result.stderr


@pytest.mark.parametrize("mean", ["-32e-3", "32e-3"])
def test_known_margin_reads_the_word(margin_bench, tmp_path, mean):
    found, output = run_margin(margin_bench, edited(tmp_path, replace=("sa_offset_mean", mean)))
    assert found["read_margin"] == [close(MARGIN)]
    assert found["correct_reads"] == [2] and found["unknown_reads"] == [0], output
    assert "read margin" not in output


# A cell current of 16 uA splits the bitlines by 64 mV, and a sigma of 64 mV asks for 416 mV
@pytest.mark.parametrize("replace, margin", [
    (("i_cell", "16e-6"), SPLIT / 4 - 6 * 16e-3 - 32e-3),
    (("sa_offset_sigma", "64e-3"), SPLIT - 6 * 64e-3 - 32e-3),
])
def test_negative_margin_leaves_q_unknown(margin_bench, tmp_path, replace, margin):
    found, output = run_margin(margin_bench, edited(tmp_path, replace=replace))
    assert margin < 0
    assert found["read_margin"] == [close(margin)]
    assert found["correct_reads"] == [0] and found["unknown_reads"] == [2], output
    assert found["known_values"] == [0], output
    assert f"read margin {margin * 1e3:.1f} mV" in output


# BAD PARAMETER FILES
@pytest.mark.parametrize("params, name", [
    (CASES / "garbled.params", "t_sense"),
    (CASES / "short.params", "e_replica"),
])
def test_bad_file_stops_the_model(bench, params, name):
    result = simulate(bench, f"+achquad_params={params}")
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert str(params) in output and name in output, output
    assert "errors =" not in output


def test_missing_file_stops_the_model(bench, tmp_path):
    params = tmp_path / "absent.params"
    result = simulate(bench, f"+achquad_params={params}")
    assert result.returncode != 0
    assert str(params) in result.stdout + result.stderr


def test_missing_plusarg_stops_the_model(bench):
    result = simulate(bench)
    assert result.returncode != 0
    assert "+achquad_params" in result.stdout + result.stderr


@pytest.mark.parametrize("replace, add, name", [
    (None, "t_split 1e-9", "t_split"),
    (None, "t_switch 1e-9", "t_switch"),
    (("t_output", "0"), None, "t_output"),
    (("c_bitline", "-128e-15"), None, "c_bitline"),
    (("sa_offset_sigma", "0"), None, "sa_offset_sigma"),
])
def test_edited_file_stops_the_model(bench, tmp_path, replace, add, name):
    params = edited(tmp_path, replace=replace, add=add)
    result = simulate(bench, f"+achquad_params={params}")
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert str(params) in output and name in output, output
