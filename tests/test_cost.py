import os
import stat
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "benches" / "cost.sh"


def stub(folder, name, body):
    path = folder / name
    path.write_text("#!/usr/bin/env bash\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run(tmp_path, signoff_body, make_body="exit 0"):
    tools = tmp_path / "bin"
    tools.mkdir()
    stub(tools, "signoff", signoff_body)
    stub(tools, "make", make_body)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    return subprocess.run(["bash", str(SCRIPT), str(tmp_path / "cost"), "noise"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


# a sim prints "<bench> <corner>: figures" and exits 1 when a row is missed, as signoff sim does
PRINTS = """if [ "$1" = sim ]; then echo "$3 $5: vn_rms_mv=0.3"; echo "row comparator_noise, missed"; exit 1; fi
exit 0"""


def test_a_sim_that_misses_a_row_is_still_timed(tmp_path):
    done = run(tmp_path, PRINTS)
    assert done.returncode == 0, done.stderr
    labels = [line.split()[0] for line in (tmp_path / "cost" / "cost.txt").read_text().splitlines()]
    assert labels == ["extract-comparator", "extract-core", "extract-adc", "noise-typical", "noise-slow_hot",
                      "noise-fast_cold", "noise-typical-samples", "gallery-build", "gallery-signoff"]
    for line in (tmp_path / "cost" / "cost.txt").read_text().splitlines():
        assert all(float(value) >= 0 for value in line.split()[1:])


@pytest.mark.parametrize("body", [
    'if [ "$1" = sim ]; then echo "nothing printed"; exit 1; fi\nexit 0',
    'if [ "$1" = sim ]; then echo "$3 $5: vn_rms_mv=0.3"; echo "error vn_rms_mv: no value"; exit 1; fi\nexit 0',
    'if [ "$1" = sim ]; then echo "loop $5: x=1"; exit 0; fi\nexit 0',
])
def test_a_sim_without_its_figures_or_with_an_error_fails(tmp_path, body):
    done = run(tmp_path, body)
    assert done.returncode != 0
    assert "cost: noise-typical printed no figures or an error" in done.stderr


def test_a_failed_extraction_fails(tmp_path):
    done = run(tmp_path, 'if [ "$1" = extract ]; then exit 2; fi\n' + PRINTS)
    assert done.returncode != 0
    assert "cost: extract-comparator failed" in done.stderr
