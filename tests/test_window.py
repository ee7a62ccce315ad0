import pytest

import window
from window import WindowError

DECK = """bench: a conversion
.include analog/adc_top.sp

* clock edges of 5 ns in ten segments
vclk clk_src 0 pwl(0 {vdd} 0.5n {vdd*0.9} 5n {0} 500n {0}
+ 505n {vdd} 1000n {vdd}) r=0
rclk clk_src clk 1k

.control
save v(vdda) v(drdy)
set xtrtol=7
tran 10n 153u 0 20n
meas tran supply find v(vdda) at=1u
.endc
.end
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
    text = window.variant(DECK, "ramp", "100n")
    assert text.startswith("window ramp 100n: bench: a conversion\n")
    assert "vclk clk_src 0 pwl(0 {vdd} 5n 0 500n 0 505n {vdd} 1000n {vdd}) r=0\n" in text
    assert "0.5n {vdd*0.9}" not in text
    assert "ten segments" not in text
    assert "tran 10n 45u 0 100n" in text
    assert "set xtrtol=7" in text
    assert "meas tran supply" not in text
    assert text.count("vclk") == 1


def test_segmented_variant_has_all_segments():
    text = window.variant(DECK, "segmented", "20n")
    assert "500.5n {vdd*0.1}" in text
    assert "504.5n {vdd*0.9}" in text
    assert "tran 10n 45u 0 20n" in text


def test_deck_without_clock_fails():
    with pytest.raises(WindowError):
        window.variant(DECK.replace("vclk clk_src", "vclock clk_src"), "ramp", "20n")


def test_deck_without_control_fails():
    with pytest.raises(WindowError):
        window.variant(DECK.replace(".control", "*control"), "ramp", "20n")


def test_unknown_edges_fail():
    with pytest.raises(WindowError):
        window.variant(DECK, "square", "20n")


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
