from pathlib import Path

import pytest

from measure import logic
from measure.records import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, capsys, rtl=None):
    args = ["--work", str(tmp_path / "work")]
    if rtl:
        args += ["--rtl", str(rtl)]
    logic.main(args)
    return capsys.readouterr().out


def test_decoder_passes(tmp_path, capsys):
    assert run_bench(tmp_path, capsys) == "failures = 0\nunknown_outputs = 0\n"


def test_swapped_stage2_lines_fail_every_code_4(tmp_path, capsys):
    # code 4 is applied 16 times in the pairs and never at power-up
    rtl = tmp_path / "swapped.sv"
    text = (ROOT / "rtl" / "clugain_dec.sv").read_text()
    assert "5'b111_01;" in text
    rtl.write_text(text.replace("5'b111_01;", "5'b111_10;"))
    assert run_bench(tmp_path, capsys, rtl) == "failures = 16\nunknown_outputs = 0\n"


def test_undriven_output_is_unknown(tmp_path, capsys):
    rtl = tmp_path / "open.sv"
    rtl.write_text("module clugain_dec (input logic [2:0] g, output logic [2:0] sw1, output logic [1:0] sw2);\n"
                   "  assign sw1 = {g[2] | (g[1] & g[0]), g[2] | g[1], |g};\n"
                   "  assign sw2[1] = g[2] & (g[1] | g[0]);\n"
                   "endmodule\n")
    # sw2[0] floats: one unknown bit at each power-up code, and a failure at every check
    assert run_bench(tmp_path, capsys, rtl) == f"failures = {logic.CHECKS}\nunknown_outputs = 2\n"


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
    ("checks = 130\nfailures = 0\n", "unknown_outputs"),
    ("checks = 64\nfailures = 0\nunknown_outputs = 0\n", "64 checks"),
    ("checks = 130\nfailures = x\nunknown_outputs = 0\n", "not a number"),
])
def test_short_or_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "vvp.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match=message):
        logic.read_figures(log)
