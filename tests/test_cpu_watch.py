"""CPU of the sign-off's ngspice runs."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

from cpu_watch import bench_of, summary  # noqa: E402


def test_bench_of_run_folders():
    assert bench_of("/x/build/signoff/sar8/spec/sine/slow/chunk2") == ("sar8", "sine", "slow")
    assert bench_of("/x/build/signoff/sar8/spec/convert/tt") == ("sar8", "convert", "tt")
    assert bench_of("/tmp/elsewhere/run") is None


def test_bench_of_samples_and_moved_corners():
    assert bench_of("/x/build/signoff/sar8/spec/offset/tt_sample_12") == ("sar8", "offset", "tt")
    assert bench_of("/x/build/signoff/sar8/spec/closewin/fast_temp_-40") == ("sar8", "closewin", "fast_temp_-40")
    assert bench_of("/x/build/signoff/sar8/spec/timer_margin/slow_temp_125/mismatch") == ("sar8", "timer_margin", "slow_temp_125")


def test_summary_adds_runs_of_a_bench():
    runs = {(10, 1): (120.0, "/x/build/signoff/sar8/spec/sine/tt/chunk1"),
            (11, 1): (60.0, "/x/build/signoff/sar8/spec/sine/tt/chunk2"),
            (12, 1): (30.0, "/x/build/signoff/sar8/spec/sine/slow/chunk1"),
            (13, 1): (6.0, "/tmp/other")}
    lines = summary(runs)
    assert "cpu_watch: sar8 sine tt: 3.0 core-minutes" in lines
    assert "cpu_watch: sar8 sine slow: 0.5 core-minutes" in lines
    assert lines[-1] == "cpu_watch: all runs 3.6 core-minutes"
