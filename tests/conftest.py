import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_ngspice(deck: str, run_dir: Path, raw_name: str, ascii: bool = False) -> Path:
    """Run one case deck in batch mode in its own run folder and return the raw file."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the raw file cases cannot be made")

    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT + ("set filetype=ascii\n" if ascii else ""))
    shutil.copy(CASES / deck, run_dir / deck)

    # an inherited SPICE_ASCIIRAWFILE would override the file type chosen above
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_ASCIIRAWFILE"}
    result = subprocess.run([ngspice, "-b", "-r", raw_name, deck], cwd=run_dir, env=environment,
                            capture_output=True, text=True, timeout=120)
    raw = run_dir / raw_name
    if result.returncode != 0 or not raw.is_file():
        pytest.fail(f"ngspice failed on {deck} (exit {result.returncode}):\n{result.stdout[-2000:]}"
                    f"\n{result.stderr[-2000:]}")
    return raw


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory) -> dict[str, Path]:
    """RC step response written by ngspice, binary and ASCII."""
    base = tmp_path_factory.mktemp("rc_step")
    return {
        "binary": run_ngspice("rc_step.cir", base / "binary", "rc_step.raw"),
        "ascii": run_ngspice("rc_step.cir", base / "ascii", "rc_step.raw", ascii=True),
    }


@pytest.fixture(scope="session")
def two_plot_raw(tmp_path_factory) -> dict[str, Path]:
    """Operating point and transient in one raw file, binary and ASCII."""
    base = tmp_path_factory.mktemp("rc_two_plots")
    return {
        "binary": run_ngspice("rc_two_plots.cir", base / "binary", "rc_two_plots.raw"),
        "ascii": run_ngspice("rc_two_plots.cir", base / "ascii", "rc_two_plots.raw", ascii=True),
    }
