# ==============================================================================
# test_sim_tcl.py  tests of the run helper's finer-step rerun
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

SIM = Path(__file__).resolve().parent.parent / "bench" / "sim.tcl"


def tcl(script, folder):
    path = folder / "script.tcl"
    path.write_text(f"source {SIM}\n{script}\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_every_transient_step_is_made_finer(tmp_path):
    code, out, _ = tcl('puts [sim::finer ".tran 1.5p 4.5n uic\\n'
                       '* .tran 2p in a comment\\ntran 2.5p 7.4e-9 0 2.5p uic\\n'
                       '.tran 1p 320n 0 4p"]', tmp_path)
    assert code == 0
    assert out.splitlines() == [".tran 1.35p 4.5n uic", "* .tran 2p in a comment",
                                "tran 2.25p 7.4e-9 0 2.25p uic", ".tran 0.9p 320n 0 3.6p"]


@pytest.mark.parametrize("step", ["abc", "p1", ""])
def test_a_step_that_is_no_number_fails(step, tmp_path):
    code, _, err = tcl(f'sim::shorter "{step}"', tmp_path)
    assert code != 0
    assert "not a number" in err
