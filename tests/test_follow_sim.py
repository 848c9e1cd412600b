"""Progress reports of follow_sim.py"""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "follow_sim.py"

# A stand-in for signoff sim: one run folder with a transient halfway
# through its 3.1 us, another whose bench has printed a line, then exit 3
FAKE_RUN = r"""
import sys, time
from pathlib import Path
out = Path(sys.argv[sys.argv.index("--out") + 1])
top = out / "spec" / "top" / "tt"
top.mkdir(parents=True)
(top / "search.sp").write_text("* search\n.control\ntran 10p 3.1u 0 10p\n.endc\n.end\n")
(top / "search.log").write_text(" Reference value :  1.20000e-06\r Reference value :  1.55000e-06\r Reference val")
first = out / "spec" / "first" / "ss_cold"
first.mkdir(parents=True)
(first / "command.log").write_text("first: ss_cold: divider at the top of the band\ngasket: running ngspice\n")
time.sleep(1.5)
sys.exit(3)
"""


def follow(arguments, cwd):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=cwd, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=60)


def test_reports_simulated_time_and_exit_status(tmp_path):
    print("follow_sim: a run at 1.55 of 3.1 us reads 50%, and its exit status 3 is kept")
    result = follow(["--every", "0.3", sys.executable, "-c", FAKE_RUN, "--out", str(tmp_path / "out")], tmp_path)
    print(result.stdout)
    assert "top/tt: search at 1.550 us of 3.1 us (50%)" in result.stdout
    assert "first/ss_cold: command.log: gasket: running ngspice" in result.stdout
    assert result.returncode == 3


def test_command_without_out_folder_fails(tmp_path):
    print("follow_sim: a command with no --out folder is refused and not started")
    marker = tmp_path / "started"
    result = follow([sys.executable, "-c", f"open({str(marker)!r}, 'w')"], tmp_path)
    print(result.stdout)
    assert result.returncode != 0
    assert "no --out folder" in result.stdout
    assert not marker.exists()


def test_missing_command_fails(tmp_path):
    print("follow_sim: a command that is not installed fails")
    result = follow([str(tmp_path / "no_such_signoff"), "sim", "--out", str(tmp_path / "out")], tmp_path)
    print(result.stdout)
    assert result.returncode != 0
    assert "did not start" in result.stdout
