import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from napring import bench  # noqa: E402


def main():
    """Tuning curve: frequency and duty at clk for all 16 codes at the table's tap.

    Writes tuning.csv in the run folder and prints the code-0 and code-15 frequencies.
    """
    corner, tap, trimmer = bench.open_bench("tuning", code=0)
    trimmer.settle()
    lines = ["code,f_mhz,duty_pct"]
    for code in range(16):
        freq = trimmer.run(code)
        lines.append(f"{code},{freq / 1e6:.4f},{trimmer.results[(code, 0)][1]:.3f}")
    (corner.workdir / "tuning.csv").write_text("\n".join(lines) + "\n")

    bench.figure("f_code0_mhz", trimmer.results[(0, 0)][0] / 1e6)
    bench.figure("f_code15_mhz", trimmer.results[(15, 0)][0] / 1e6)


if __name__ == "__main__":
    main()
