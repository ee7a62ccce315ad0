import pathlib

import pytest

import window
from window import WindowError

DECK = """bench: a conversion
.include analog/adc_top.sp
.include benches/clock_edges.sp

xclock clk_src 0 clock_edges
rclk clk_src clk 1k

.control
save v(vdda) v(drdy)
set xtrtol=7
tran 10n 153u 0 20n
meas tran supply find v(vdda) at=1u
.endc
.end
"""

CLOCK = """* clock at the pin
.subckt clock_edges out vss
vclk out vss pwl(0 {vdd} 0.5n {vdd*0.9} 1n {vdd*0.8} 5n {0}
+ 22n {0} 26n {0} 500n {0} 500.5n {vdd*0.1}
+ 504.5n {vdd*0.9} 505n {vdd} 1000n {vdd}) r=0
.ends clock_edges
"""

LOG = """Total iterations = 108455
Transient iterations = 108200
Transient timepoints = 31234
Accepted timepoints = 23674
Rejected timepoints = 7560
Total analysis time (seconds) = 155.042
end_us = 4.500000e+01
"""


def test_ramp_variant_replaces_clock_and_window():
    text = window.variant(DECK, CLOCK, "ramp", "100n")
    assert text.startswith("window ramp 100n: bench: a conversion\n")
    assert "vclk out vss pwl(0 {vdd} 5n {0}\n+ 22n {0} 26n {0} 500n {0}\n+ 505n {vdd} 1000n {vdd}) r=0\n" in text
    assert "{vdd*0." not in text
    assert ".include benches/clock_edges.sp" not in text
    assert "tran 10n 45u 0 100n" in text
    assert "set xtrtol=7" in text
    assert text.count("set num_threads=1") == 1
    assert "meas tran supply" not in text
    assert text.count(".subckt clock_edges") == 1


def test_segmented_variant_keeps_every_segment_and_corner():
    text = window.variant(DECK, CLOCK, "segmented", "20n")
    assert "0.5n {vdd*0.9} 1n {vdd*0.8} 5n {0}" in text
    assert "500.5n {vdd*0.1}" in text
    assert "504.5n {vdd*0.9}" in text
    assert "22n {0} 26n {0}" in text
    assert "tran 10n 45u 0 20n" in text


def test_deck_without_clock_include_fails():
    with pytest.raises(WindowError):
        window.variant(DECK.replace(".include benches/clock_edges.sp", ""), CLOCK, "ramp", "20n")


def test_clock_without_subcircuit_or_segments_fails():
    with pytest.raises(WindowError):
        window.variant(DECK, CLOCK.replace(".subckt", "*subckt"), "segmented", "20n")
    with pytest.raises(WindowError):
        window.variant(DECK, window.clock_text(CLOCK, "ramp"), "ramp", "20n")


def test_deck_without_control_fails():
    with pytest.raises(WindowError):
        window.variant(DECK.replace(".control", "*control"), CLOCK, "ramp", "20n")


def test_unknown_edges_fail():
    with pytest.raises(WindowError):
        window.variant(DECK, CLOCK, "square", "20n")


def test_figures_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    result = window.figures(log, "window_ramp_20n")
    assert result["completed"]
    assert result["accepted"] == 23674
    assert result["rejected"] == 7560
    assert result["iterations"] == 108200
    assert result["cpu_s"] == pytest.approx(155.042)


def test_stopped_run_is_not_complete(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 3.8e-05, timestep = 1.25e-19: "
                   "cause unrecorded.\n" + LOG.replace("4.500000e+01", "3.800000e+01"))
    result = window.figures(log, "window_ramp_100n")
    assert not result["completed"]
    assert "Timestep too small" in result["note"]


def test_missing_or_garbled_log_is_not_complete(tmp_path):
    assert not window.figures(tmp_path / "absent.log", "window_ramp_20n")["completed"]
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("Accepted timepoints = 23674", "Accepted timepoints = ?"))
    assert not window.figures(log, "window_ramp_20n")["completed"]
    log.write_text(LOG.replace("end_us = 4.500000e+01\n", ""))
    assert not window.figures(log, "window_ramp_20n")["completed"]


def test_repository_clock_keeps_its_repeat_corner_in_both_forms():
    clock = (pathlib.Path(__file__).parent.parent / "benches" / "clock_edges.sp").read_text()
    for edges in window.EDGES:
        text = window.clock_text(clock, edges)
        assert text.rstrip().endswith("r=58n\n.ends clock_edges")
        assert "999n {vdd} 1000n {vdd}" in text
    assert "{vdd*0." not in window.clock_text(clock, "ramp")
