import importlib.util

import pytest

from conftest import CASES, ROOT


def flow_bench():
    spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_latch_borrow_and_the_path_after_it():
    flow = flow_bench()
    borrow, after = flow.latch_paths((CASES / "sta_latch_slow.log").read_text())
    assert borrow == pytest.approx(0.2865)
    assert after == pytest.approx(0.0448)


def test_no_borrowing_reads_zero():
    flow = flow_bench()
    text = (CASES / "sta_latch_slow.log").read_text()
    text = text.replace("actual time borrow                      0.2865", "actual time borrow                      0.0000")
    assert flow.latch_paths(text)[0] == 0.0


def test_missing_report_fails():
    flow = flow_bench()
    text = (CASES / "sta_latch_slow.log").read_text()
    with pytest.raises(ValueError, match="no reports"):
        flow.latch_paths(text.split("== from")[0])


def test_report_of_another_path_fails():
    flow = flow_bench()
    text = (CASES / "sta_latch_slow.log").read_text()
    with pytest.raises(ValueError, match="start at"):
        flow.latch_paths(text.replace("Startpoint: enable_latch ", "Startpoint: running_latch "))


def test_unreadable_borrow_fails():
    flow = flow_bench()
    text = (CASES / "sta_latch_slow.log").read_text()
    with pytest.raises(ValueError, match="0 borrow"):
        flow.latch_paths(text.replace("actual time borrow", "time borrow"))
