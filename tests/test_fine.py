import pytest

from measure.fine import judge, main, step_errors
from measure.records import MeasureError

EXACT = [float(setting) for setting in range(31)]
WIDE = [40.0] * 31


def test_exact_settings():
    figures = judge(EXACT, WIDE)
    assert figures["fine_step_err_max_db"] == pytest.approx(0, abs=0)
    assert figures["carry_err_max_db"] == pytest.approx(0, abs=0)
    assert figures["f3db_min_mhz"] == 40.0


def test_a_carry_is_judged_apart():
    gains = EXACT[:6] + [gain + 0.4 for gain in EXACT[6:]]
    figures = judge(gains, WIDE)
    assert figures["carry_err_max_db"] == pytest.approx(0.4, abs=1e-12)
    assert figures["carry_worst_from"] == 5
    assert figures["fine_step_err_max_db"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("setting, carry", [(11, 11), (17, 17)])
def test_the_other_carries(setting, carry):
    gains = EXACT[:setting + 1] + [gain - 0.3 for gain in EXACT[setting + 1:]]
    figures = judge(gains, WIDE)
    assert figures["carry_worst_from"] == carry
    assert figures["carry_err_max_db"] == pytest.approx(0.3, abs=1e-12)
    assert figures["fine_step_err_max_db"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("setting", [0, 4, 6, 12, 18, 29])
def test_a_fine_step_anywhere(setting):
    # setting N + 1 high by 0.2 dB: the step into it and the step out of it are both 0.2 dB off
    gains = list(EXACT)
    gains[setting + 1] += 0.2
    figures = judge(gains, WIDE)
    assert figures["fine_step_err_max_db"] == pytest.approx(0.2, abs=1e-12)
    assert figures["fine_step_worst_from"] == setting


def test_step_errors_count_thirty():
    errors = step_errors(EXACT)
    assert sorted(errors) == list(range(30))


def test_least_bandwidth_names_its_setting():
    bandwidths = list(WIDE)
    bandwidths[23] = 24.5
    figures = judge(EXACT, bandwidths)
    assert figures["f3db_min_mhz"] == 24.5
    assert figures["f3db_min_setting"] == 23


def test_too_few_settings():
    with pytest.raises(MeasureError, match="31 settings"):
        judge(EXACT[:30], WIDE[:30])


def write_log(tmp_path, skip=None):
    lines = ["i_tail1 = 5e-4", "i_tail2p = 8e-4", "i_tail2n = 8e-4"]
    for setting in range(31):
        if setting == skip:
            continue
        lines += [f"gain_setting{setting}_db = {setting + (0.1 if setting == 8 else 0)}",
                  f"f3db_setting{setting}_mhz = {40 - setting / 10}",
                  f"vn_setting{setting}_nv = {30 / (setting + 1)}"]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_log_figures(tmp_path, capsys):
    main([write_log(tmp_path)])
    out = capsys.readouterr().out
    assert "fine_step_err_max_db = 0.1\n" in out
    assert "fine_step_worst_from = 7\n" in out
    assert "carry_err_max_db = 0\n" in out
    assert "f3db_min_mhz = 37\n" in out
    assert "f3db_min_setting = 30\n" in out
    assert "vn_max_nv = 30\n" in out


def test_a_missing_setting_fails(tmp_path):
    with pytest.raises(MeasureError, match="gain_setting12_db"):
        main([write_log(tmp_path, skip=12)])


def test_a_dead_bias_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(open(write_log(tmp_path)).read().replace("i_tail2p = 8e-4", "i_tail2p = 1e-5"))
    with pytest.raises(MeasureError, match="bias is off"):
        main([str(path)])
