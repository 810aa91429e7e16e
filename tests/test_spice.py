"""ngspice runner tests."""

import math
import time

import pytest

from zapnotch import spice
from zapnotch.spice import SimulationError

RC_HEADER = """\
* RC step for the runner
V1 in 0 pulse(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
"""


def test_run_good_deck(tmp_path):
    deck = RC_HEADER + """\
.tran 5n 6u
.meas tran t_half when v(out)=0.5 rise=1
.meas tran v_end find v(out) at=6u
.control
run
echo "rc_tau = 1e-6"
.endc
.end
"""
    log = spice.run(deck, "rc_good", tmp_path / "runs")
    assert log == tmp_path / "runs" / "rc_good.log"
    assert (tmp_path / "runs" / "rc_good.sp").read_text().startswith("* RC step")
    values = spice.printed(log)
    assert values["t_half"] == pytest.approx(1e-6 + 1e-6 * math.log(2), rel=5e-3)
    assert values["v_end"] == pytest.approx(1 - math.exp(-5), rel=5e-3)
    assert values["rc_tau"] == 1e-6


def test_run_syntax_error(tmp_path):
    deck = RC_HEADER + "X1 in out nosuchsubckt\n.tran 5n 6u\n.end\n"
    with pytest.raises(SimulationError, match="nosuchsubckt"):
        spice.run(deck, "rc_syntax", tmp_path)
    assert (tmp_path / "rc_syntax.log").is_file()


def test_run_failed_meas(tmp_path):
    deck = RC_HEADER + """\
.tran 5n 6u
.meas tran t_half when v(out)=0.5 rise=1
.meas tran t_never when v(out)=2 rise=1
.end
"""
    with pytest.raises(SimulationError, match="t_never"):
        spice.run(deck, "rc_meas", tmp_path)


def test_run_failed_meas_in_control(tmp_path):
    deck = RC_HEADER + """\
.control
tran 5n 6u
meas tran t_never when v(out)=2 rise=1
echo "t_never = $&t_never"
.endc
.end
"""
    with pytest.raises(SimulationError, match="t_never"):
        spice.run(deck, "rc_control_meas", tmp_path)


def test_run_unknown_command(tmp_path):
    deck = RC_HEADER + ".control\ntran 5n 6u\nnosuchcommand 1\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="no such command"):
        spice.run(deck, "rc_command", tmp_path)


def test_run_missing_include(tmp_path):
    deck = "* missing include\n.include nokit.lib\n" + RC_HEADER[1:] + ".tran 5n 6u\n.end\n"
    with pytest.raises(SimulationError, match="exit code 1"):
        spice.run(deck, "rc_include", tmp_path)


def test_run_time_limit(tmp_path):
    deck = RC_HEADER + ".control\ntran 1p 1 0 1p\n.endc\n.end\n"
    started = time.monotonic()
    with pytest.raises(SimulationError, match="stopped after 1 s"):
        spice.run(deck, "rc_long", tmp_path, timeout=1)
    assert time.monotonic() - started < 30


def test_run_bad_arguments(tmp_path):
    for name in ("../escape", "", "a b", ".hidden"):
        with pytest.raises(SimulationError):
            spice.run(RC_HEADER + ".end\n", name, tmp_path)
    for timeout in (0, -1, math.inf, "soon"):
        with pytest.raises(SimulationError):
            spice.run(RC_HEADER + ".end\n", "rc", tmp_path, timeout=timeout)


def test_run_passes_userinit_environment(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text('* start-up file\necho "init_mark = 7"\n')
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    deck = RC_HEADER + ".control\nop\n.endc\n.end\n"
    assert spice.printed(spice.run(deck, "rc_init", tmp_path))["init_mark"] == 7


def write_log(tmp_path, text):
    path = tmp_path / "bench.log"
    path.write_text(text)
    return path


def test_printed_forms(tmp_path):
    log = write_log(tmp_path, """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
t_half              =   1.69816e-06
v_avg               =  9.386584e-01 from=  2.000000e-06 to=  8.003696e-06
v(out)[3] = -2.5E-01
depth_db = 31.5
t_half = 1.69816E-06
""")
    assert spice.printed(log) == {
        "t_half": 1.69816e-06, "v_avg": 0.9386584, "v(out)[3]": -0.25, "depth_db": 31.5}


@pytest.mark.parametrize("text", [
    "t_never = failed\n",
    "t_never =\n",
    "depth_db = nan\n",
    "depth_db = 1.5dB\n",
    "depth_db = 31.5\ndepth_db = 12.0\n",
])
def test_printed_rejects_non_numbers(tmp_path, text):
    with pytest.raises(SimulationError):
        spice.printed(write_log(tmp_path, text))


def test_printed_missing_log(tmp_path):
    with pytest.raises(SimulationError, match="no such log"):
        spice.printed(tmp_path / "absent.log")


def test_error_lines():
    text = """\
Note: No compatibility mode selected!
doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-20
Error: measure  t_never  when(WHEN) : out of interval
 .meas tran t_never when v(out)=2 rise=1 failed!
Undefined parameter [wbad]
simulation(s) aborted
Total analysis time (seconds) = 0.005
"""
    assert len(spice.error_lines(text)) == 5
    assert spice.error_lines("Note: Simulation executed from .control section\n") == []
