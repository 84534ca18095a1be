# ----------------------------------------------------------------------
# test_spice.py    ngspice runner and figure reader checks
# ----------------------------------------------------------------------

import stat

import pytest

from measure.spice import (SpiceError, check_log, parse_figures, run,
                           run_text, write_spiceinit)


DIVIDER = """divider check
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
op
let vb = v(b)
echo "vb = $&vb"
{extra}
.endc
.end
"""


def fake_program(folder, output, code=0):
    path = folder / "fake_ngspice"
    path.write_text("#!/bin/sh\ncat <<'END'\n" + output + "\nEND\nexit "
                    + str(code) + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------

def test_figures_parsed_as_floats():
    text = "Circuit: x\noffset_mv = -1.25e+00\ntdelay = 3.5e-10 targ= 1 trig= 2\n"
    figures = parse_figures(text, ["offset_mv", "tdelay"])
    assert figures["offset_mv"] == -1.25
    assert figures["tdelay"] == 3.5e-10


def test_missing_figure_raises():
    with pytest.raises(SpiceError, match="missing"):
        parse_figures("other = 1\n", ["offset_mv"])


def test_garbled_figure_raises():
    with pytest.raises(SpiceError, match="not a number"):
        parse_figures("offset_mv = 1.2.3\n", ["offset_mv"])
    with pytest.raises(SpiceError, match="not a number"):
        parse_figures("offset_mv = nan\n", ["offset_mv"])


def test_error_lines_void_the_run():
    with pytest.raises(SpiceError):
        check_log("Error: measure  tdel  (TRIG) : out of interval\n")
    with pytest.raises(SpiceError):
        check_log("doAnalyses: TRAN:  Timestep too small\n")
    check_log("error_lsb = 1.5\nwarning: nothing serious\n")


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

def test_spiceinit_has_one_thread_and_expanded_osdi(tmp_path):
    text = write_spiceinit(tmp_path).read_text()
    assert text.splitlines()[0] == "set num_threads=1"
    assert "psp103.osdi" in text
    assert "$PDK" not in text


def test_real_divider_run(tmp_path):
    figures = run_text(DIVIDER.format(extra=""), tmp_path, names=["vb"],
                       timeout_s=60)
    assert figures["vb"] == pytest.approx(0.9, rel=1e-6)
    assert (tmp_path / ".spiceinit").is_file()
    assert (tmp_path / "deck.log").is_file()


def test_real_run_exiting_nonzero_raises(tmp_path):
    with pytest.raises(SpiceError, match="exited"):
        run_text(DIVIDER.format(extra="quit 1"), tmp_path, names=["vb"],
                 timeout_s=60)


def test_real_run_missing_figure_raises(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        run_text(DIVIDER.format(extra=""), tmp_path, names=["vc"],
                 timeout_s=60)


def test_garbled_runner_output_raises(tmp_path):
    program = fake_program(tmp_path, "offset_mv = garbage")
    with pytest.raises(SpiceError, match="not a number"):
        run_text("title\n.end\n", tmp_path, names=["offset_mv"],
                 program=program)


def test_error_line_with_zero_exit_raises(tmp_path):
    program = fake_program(tmp_path, "Error: no such vector v(x)\noffset_mv = 1")
    with pytest.raises(SpiceError, match="voided"):
        run_text("title\n.end\n", tmp_path, names=["offset_mv"],
                 program=program)


def test_hang_guard(tmp_path):
    path = tmp_path / "slow"
    path.write_text("#!/bin/sh\nsleep 5\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(SpiceError, match="hung"):
        run_text("title\n.end\n", tmp_path, program=str(path), timeout_s=1)
