import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/achquad_bist.sv", "model/achquad.sv", "tb/achquad_faulty.sv", "tb/achquad_bist_tb.sv"]
PARAMS = "tests/cases/bist/typical.params"
FIGURE = re.compile(r"^(checks|failures) = (\d+)$", re.MULTILINE)

# PLANTED CONTROLLER FAULTS
# signoff's fault check counts a bench that exits non-zero as giving no value, not as a failed
# row, so these runs stand in for it (signoff/pending): each patch must make the bench fail in
# exactly the case that it was planted for.
FAULTS = {
    "march_skips_read": "coupling",
    "march_skips_final_compare": "coupling_fall",
}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and the self-test cannot be run without it"
    return path


def run_bench(tree):
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", "bist.vvp", *SOURCES], cwd=tree,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", "bist.vvp", f"+achquad_params={PARAMS}"], cwd=tree,
                         capture_output=True, text=True, timeout=600)
    figures = dict(FIGURE.findall(run.stdout))
    assert set(figures) == {"checks", "failures"}, run.stdout[-2000:]
    return run, int(figures["checks"]), int(figures["failures"])


def copy_tree(target):
    for name in SOURCES + [PARAMS]:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target / name)
    return target


def test_clean_controller_passes(tmp_path):
    run, checks, failures = run_bench(copy_tree(tmp_path))
    assert run.returncode == 0
    assert checks == 72 and failures == 0


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_is_caught(tmp_path, fault):
    tree = copy_tree(tmp_path)
    patch = (ROOT / "tests" / "faults" / f"{fault}.patch").read_text()
    applied = subprocess.run([tool("patch"), "-p1", "--no-backup-if-mismatch"], cwd=tree, input=patch,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run, checks, failures = run_bench(tree)
    assert run.returncode != 0
    assert failures > 0
    missed = [line for line in run.stdout.splitlines() if line.endswith("FAIL")]
    assert any(line.split()[1] == FAULTS[fault] for line in missed), "\n".join(missed)
