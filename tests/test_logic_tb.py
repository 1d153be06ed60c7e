import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sar8 import switching

ROOT = Path(__file__).parent.parent
DRIVER = Path("benches") / "logic" / "run.py"
FAULT = ROOT / "tests" / "faults" / "swapped_controls.patch"


def bench(root, folder, *options, environment=None):
    return subprocess.run([sys.executable, str(root / DRIVER), "--out", str(folder), *options], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=120)


def driver():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / DRIVER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the clean loop

@pytest.mark.parametrize("scheme", [None, "plain"])
def test_loop_passes_the_bench(tmp_path, scheme):
    run = bench(ROOT, tmp_path / "logic_tb", *(["--scheme", scheme] if scheme else []))
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.search(r"scheme: PASS [1-9]\d* checks in", run.stdout), run.stdout


# the planted fault

def test_swapped_controls_fail_the_bench(tmp_path):
    assert FAULT.read_text().startswith("deliberate test bug:")
    assert shutil.which("patch"), "patch is not on the path"
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=lambda folder, names: {"build", ".git"} & set(names)
                    if Path(folder) == ROOT else set())
    with FAULT.open() as fault:
        applied = subprocess.run(["patch", "-p1"], cwd=tree, stdin=fault, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    run = bench(tree, tree / "build" / "logic_tb")
    assert run.returncode == 1, run.stdout + run.stderr
    assert re.search(r"^fail: code \d+\b.*: c[pn]3_vss is [01], the scheme gives [01]$", run.stdout, re.M), \
        run.stdout + run.stderr
    assert re.search(r"scheme: FAIL [1-9]\d* failures in", run.stdout), run.stdout


# the driver

def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    run = bench(ROOT, tmp_path / "logic_tb", environment=environment)
    assert run.returncode == 1
    assert "iverilog is not on the path" in run.stderr


def test_missing_kit_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    run = bench(ROOT, tmp_path / "logic_tb", environment=environment)
    assert run.returncode == 1
    assert "kit 'ihp-sg13g2' is not installed" in run.stderr


def test_include_connects_every_control_of_the_plain_scheme():
    text = driver().include(switching.load("plain"))
    assert "localparam integer GROUPS = 7;" in text
    connected = re.findall(r"\.(c[pn]\d_v\w\w)\(control\[(\d+)\]\)", text)
    assert [name for name, _ in connected] == [f"c{side}{bit}_vss" for side in "pn" for bit in range(1, 8)]
    assert [int(index) for _, index in connected] == list(range(14))


@pytest.mark.parametrize("text, message", [
    ("", "last line is ''"),
    ("fail: code 3: d = 00000010, not 00000011\n", "last line is 'fail: code 3"),
    ("PASS 0 checks\n", "ends 'PASS 0 checks'"),
    ("fail: code 3: d = 00000010, not 00000011\nPASS 12 checks\n", "but printed 1 failures"),
    ("fail: code 3: d = 00000010, not 00000011\nFAIL 2 failures\n", "but printed 1 failure lines"),
    ("PASS 12 checks\n$finish called at 5500000 (10ps)\n", "last line is '$finish called"),
])
def test_unparsed_output_fails(text, message):
    module = driver()
    with pytest.raises(module.BenchError, match=re.escape(message)):
        module.result(text)


def test_bench_output_is_read():
    module = driver()
    assert module.result("PASS 12 checks\n") == (True, 12, [])
    failure = "fail: code 3: cp3_vss is 1, the scheme gives 0"
    assert module.result(f"{failure}\nFAIL 1 failures\n") == (False, 1, [failure])
