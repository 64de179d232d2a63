import os
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import logic
from measure.records import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "clugain_dec.sv"
FAULTS = ROOT / "tests" / "faults"

# twelve power-up codes and two codes in each of the 64 x 64 ordered pairs
CHECKS = 8204


def run_bench(tmp_path, capsys, rtl=None):
    args = ["--work", str(tmp_path / "work")]
    if rtl:
        args += ["--rtl", str(rtl)]
    logic.main(args)
    return capsys.readouterr().out


def edited(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    rtl = tmp_path / "edited.sv"
    rtl.write_text(text.replace(old, new))
    return rtl


def patched(tmp_path, patch):
    """A copy of the decoder with one of the planted faults applied by git."""
    git = shutil.which("git")
    assert git, "git not found"
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    # stop git from taking a repository above the copy as its own
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(tmp_path)}
    subprocess.run([git, "apply", str(FAULTS / patch)], cwd=copy, env=env, check=True)
    assert (copy / "rtl" / "clugain_dec.sv").read_text() != RTL.read_text()
    return copy / "rtl" / "clugain_dec.sv"


def test_check_count():
    assert logic.CHECKS == CHECKS


def test_decoder_passes(tmp_path, capsys):
    assert run_bench(tmp_path, capsys) == "failures = 0\nunknown_outputs = 0\n"


def test_swapped_stage2_lines_at_11_db(tmp_path, capsys):
    # 11 dB is G = 1 with F = 5, 6 or 7: three codes in 128 pair checks each, and two power-up codes
    rtl = edited(tmp_path, "5'd11:   {sw1, sw2} = {3'b001, 12'b0000_0001_1111};",
                 "5'd11:   {sw1, sw2} = {3'b001, 12'b0000_0010_1111};")
    assert run_bench(tmp_path, capsys, rtl) == "failures = 386\nunknown_outputs = 0\n"


def test_total_not_held_to_30_db(tmp_path, capsys):
    # G = 5 to 7 with F = 1 to 7 sum to 31 to 35 dB and wrap: 21 codes in 128 pair checks each, and
    # the power-up codes G = 6, F = 6 and G = 7, F = 7, which wrap to 3 dB and are not unknown
    rtl = edited(tmp_path, "sum_db > 6'd30 ? 5'd30 : sum_db[4:0]", "sum_db[4:0]")
    assert run_bench(tmp_path, capsys, rtl) == "failures = 2690\nunknown_outputs = 0\n"


def test_undriven_output_is_unknown(tmp_path, capsys):
    rtl = tmp_path / "open.sv"
    rtl.write_text("module clugain_dec (input logic [2:0] g, input logic [2:0] f,\n"
                   "                   output logic [2:0] sw1, output logic [11:0] sw2);\n"
                   "  assign sw1 = '0;\n"
                   "  assign sw2[11:1] = '0;\n"
                   "endmodule\n")
    # sw2[0] floats: one unknown bit at each power-up code, and a failure at every check
    assert run_bench(tmp_path, capsys, rtl) == f"failures = {CHECKS}\nunknown_outputs = 12\n"


def test_planted_missing_default_fails(tmp_path, capsys):
    # At power-up F is 6 or 7 throughout, so the fine setting is never assigned and the 12 codes
    # fail with 15 unknown bits each. In the pairs, G = 6 or 7 fails when the last coarse code below
    # 6 was not 5. As a first code (16 of them) it fails in the 40 pairs whose previous second code
    # has G below 5, and as a second code (16 of them) after each of the 40 first codes with G
    # below 5: 1,280. F = 6 or 7 with G below 5 fails when the last fine code below 6 was not 5. As
    # a first code (10 of them) it fails in 40 pairs the same way, and as a second code (10 of them)
    # after each of the 40 first codes with F below 5: 800.
    rtl = patched(tmp_path, "decoder_no_default.patch")
    assert run_bench(tmp_path, capsys, rtl) == "failures = 2092\nunknown_outputs = 180\n"


def test_planted_fine_entry_fails(tmp_path, capsys):
    # 9 dB is G = 1 with F = 3 alone, in 128 pair checks and no power-up code
    rtl = patched(tmp_path, "decoder_fine_entry.patch")
    assert run_bench(tmp_path, capsys, rtl) == "failures = 128\nunknown_outputs = 0\n"


@pytest.mark.parametrize("patch", ["decoder_no_default.patch", "decoder_fine_entry.patch"])
def test_planted_faults_say_so(patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug for the fault check")


def test_rtl_that_does_not_compile_fails(tmp_path, capsys):
    rtl = tmp_path / "broken.sv"
    rtl.write_text("module clugain_dec (input logic [2:0] g;\nendmodule\n")
    with pytest.raises(MeasureError, match="iverilog exited"):
        run_bench(tmp_path, capsys, rtl)


def test_missing_tool_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(MeasureError, match="iverilog not found"):
        run_bench(tmp_path, capsys)


def test_missing_rtl_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="no such file"):
        run_bench(tmp_path, capsys, tmp_path / "none.sv")


@pytest.mark.parametrize("text, message", [
    ("checks = 8204\nfailures = 0\n", "unknown_outputs"),
    ("checks = 130\nfailures = 0\nunknown_outputs = 0\n", "130 checks"),
    ("checks = 8204\nfailures = x\nunknown_outputs = 0\n", "not a number"),
])
def test_short_or_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "vvp.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match=message):
        logic.read_figures(log)
