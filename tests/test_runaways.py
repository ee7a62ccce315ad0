import pytest

import runaways
from runaways import RunawayError

HEAD = """Circuit: * run at tt, 1.2 v, 27 c
Using SPARSE 1.3 as Direct Linear Solver
"""


def report(kind, time, instance, vd=12.0, vg=0.5, vs=0.0, vb=0.0):
    return (f"OSDI(debug) n.xdut.{instance}.nsg13_lv_nmos: NANHUNT {kind} t={time} "
            f"vd={vd:.9e} vg={vg:.9e} vs={vs:.9e} vb={vb:.9e} ids=1.0e-03\n")


def log(*lines, tail="end_us = 4.500000e+01\n"):
    return (HEAD + "".join(lines) + tail).splitlines(keepends=True)


def test_counts_attempts_points_cycles_and_phase():
    result = runaways.summary(log(
        report("runaway", "0.000000000000e+00", "xint2.xsc.xrnb", vd=400.0),
        report("nonfinite", "0.000000000000e+00", "xint2.xsc.xrnb"),
        report("runaway", "3.604129458000e-05", "xcmp.xset_p"),
        report("runaway", "3.604129458000e-05", "xcmp.xlatch_pn", vd=300.0),
        report("runaway", "3.600129458000e-05", "xcmp.xlatch_pn"),
        report("nonfinite", "3.600129458000e-05", "xcmp.xlatch_pn"),
        report("runaway", "4.104000000000e-05", "xcmp.xtail"),
    ))
    assert result["state"] == "completed"
    assert result["end_s"] == pytest.approx(45e-6)
    assert result["attempts"] == 3
    assert result["time_points"] == 2
    assert result["cycles"] == 2
    assert result["nonfinite"] == 1
    assert result["operating_point_runaway"] == 1
    assert result["operating_point_nonfinite"] == 1
    first, second, third = result["list"]
    assert first["first"] == "xdut.xcmp.xset_p"
    assert first["runaway"] == 2
    assert first["largest_v"] == pytest.approx(300.0)
    assert first["cycle"] == 36
    assert first["after_edge_ns"] == pytest.approx(41.29458)
    assert second["after_edge_ns"] == pytest.approx(1.29458)
    assert third["cycle"] == 41
    assert third["after_edge_ns"] == pytest.approx(40.0)
    assert result["first_devices"] == {"xdut.xcmp.xlatch_pn": 1, "xdut.xcmp.xset_p": 1, "xdut.xcmp.xtail": 1}


def test_first_device_follows_log_order():
    one = runaways.summary(log(report("runaway", "3.0e-06", "xcmp.xa"), report("runaway", "3.0e-06", "xcmp.xb")))
    other = runaways.summary(log(report("runaway", "3.0e-06", "xcmp.xb"), report("runaway", "3.0e-06", "xcmp.xa")))
    assert one["list"][0]["first"] == "xdut.xcmp.xa"
    assert other["list"][0]["first"] == "xdut.xcmp.xb"


def test_nonfinite_line_alone_is_no_attempt_and_not_first():
    result = runaways.summary(log(report("nonfinite", "3.0e-06", "xcmp.xa"), report("runaway", "3.0e-06", "xcmp.xb"),
                                  report("nonfinite", "4.0e-06", "xcmp.xc")))
    assert result["attempts"] == 1
    assert result["list"][0]["first"] == "xdut.xcmp.xb"
    assert result["nonfinite"] == 2


def test_rising_times_are_new_points_and_falling_times_retries():
    rising = runaways.summary(log(report("runaway", "5.0e-06", "xa"), report("runaway", "5.5e-06", "xa")))
    falling = runaways.summary(log(report("runaway", "5.5e-06", "xa"), report("runaway", "5.0e-06", "xa")))
    assert rising["attempts"] == falling["attempts"] == 2
    assert rising["time_points"] == 2
    assert falling["time_points"] == 1
    assert rising["cycles"] == falling["cycles"] == 1


def test_time_value_that_returns_counts_again():
    result = runaways.summary(log(report("runaway", "5.0e-06", "xa"), report("runaway", "4.9e-06", "xa"),
                                  report("runaway", "5.0e-06", "xa")))
    assert result["attempts"] == 3
    assert result["repeated"] == 1


def test_stop_time_from_ngspice_message():
    result = runaways.summary(log(
        report("runaway", "5.204380000000e-05", "xcmp.xa", vd=float("nan")),
        tail="doAnalyses: TRAN:  Timestep too small; time = 5.20438e-05, timestep = 1.25e-19: cause unrecorded.\n"))
    assert result["state"] == "stopped"
    assert result["end_s"] == pytest.approx(52.0438e-6)
    assert result["list"][0]["largest_v"] == float("inf")


def test_time_on_an_edge_starts_its_cycle():
    result = runaways.summary(log(report("runaway", "3.6e-05", "xa")))
    assert result["list"][0]["cycle"] == 36
    assert result["list"][0]["after_edge_ns"] == pytest.approx(0.0, abs=1e-6)


def test_largest_is_a_terminal_difference():
    result = runaways.summary(log(report("runaway", "3.0e-06", "xa", vd=1.0, vg=-14.0, vs=1.2, vb=1.2)))
    assert result["list"][0]["largest_v"] == pytest.approx(15.2)


@pytest.mark.parametrize("text", [
    HEAD + "OSDI(debug) n.xdut.xa.nsg13_lv_nmos: NANHUNT runaway t=3.0e-06 vd=1.2\nend_us = 45\n",
    HEAD + report("runaway", "3.0e-0x", "xa") + "end_us = 45\n",
    HEAD + report("runaway", "-3.0e-06", "xa") + "end_us = 45\n",
    HEAD + report("runaway", "3.0e-06", "xa"),
    report("runaway", "3.0e-06", "xa") + "end_us = 45\n",
    HEAD + "end_us = 45\n",
    "",
])
def test_garbled_or_incomplete_log_fails(text):
    with pytest.raises(RunawayError):
        runaways.summary(text.splitlines(keepends=True))


def test_missing_log_fails(tmp_path, capsys):
    assert runaways.main([str(tmp_path / "run.log")]) == 1
    assert "no log" in capsys.readouterr().err


def test_main_writes_report(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("".join(log(report("runaway", "3.0413e-06", "xcmp.xa"))))
    assert runaways.main([str(path), "--json", str(tmp_path / "out.json")]) == 0
    assert "runaway attempts 1, time points 1, cycles 1" in capsys.readouterr().out
    assert (tmp_path / "out.json").read_text().startswith("{")
