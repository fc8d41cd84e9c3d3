import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402


def main():
    """Tuning curve: frequency and duty at clk for all 16 codes at the table's tap, fine 0,
    then the 16 fine settings of the slowest code still at or above 200 MHz.

    Writes tuning.csv and fine.csv in the run folder and prints the code-0 and code-15
    frequencies.
    """
    corner, tap, trimmer = bench.open_bench("tuning", code=0)
    trimmer.settle()
    lines = ["code,f_mhz,duty_pct"]
    for code in range(16):
        freq = trimmer.run(code)
        lines.append(f"{code},{freq / 1e6:.4f},{trimmer.results[(code, 0)][1]:.3f}")
    (corner.workdir / "tuning.csv").write_text("\n".join(lines) + "\n")

    # FINE SETTINGS AROUND 200 MHZ
    faster = max((code for code in range(16) if trimmer.results[(code, 0)][0] >= bench.TARGET_HZ), default=0)
    lines = ["code,fine,f_mhz"]
    for fine in range(16):
        freq = trimmer.run(faster, fine)
        lines.append(f"{faster},{fine},{freq / 1e6:.4f}")
    (corner.workdir / "fine.csv").write_text("\n".join(lines) + "\n")

    bench.figure("f_code0_mhz", trimmer.results[(0, 0)][0] / 1e6)
    bench.figure("f_code15_mhz", trimmer.results[(15, 0)][0] / 1e6)


if __name__ == "__main__":
    main()
