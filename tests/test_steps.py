import pytest

from measure.steps import step_errors


def test_exact_steps():
    assert step_errors([0, 6, 12, 18, 24, 30]) == pytest.approx([0] * 5)


@pytest.mark.parametrize("gains, worst", [
    ([0, 6.4, 12, 18, 24, 30], 0.4),
    ([0, 6, 12, 18, 24, 29.3], 0.7),
    ([-1, 6, 12, 18, 24, 30], 1.0),
    ([0, 3, 12, 18, 24, 30], 3.0),
])
def test_worst_step_in_either_place(gains, worst):
    assert max(step_errors(gains)) == pytest.approx(worst)


def test_a_missing_step_counts():
    assert max(step_errors([0, 6, 6, 12, 18, 24])) == pytest.approx(6)


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text("i_tail1 = 5e-4\ni_tail2p = 8e-4\ni_tail2n = 8e-4\n" + text)
    return str(path)


def test_stage_one_codes_from_their_own_names(tmp_path, capsys):
    from measure.steps import main
    log = write(tmp_path, "stage1_code0_db = 0.1\nstage1_code1_db = 6.0\nstage1_code2_db = 12.3\n"
                          "stage1_code3_db = 18.0\ngain_code4_db = 90\n")
    main([log, "--prefix", "stage1_code", "--codes", "4"])
    assert "step_err_max_db = 0.3\n" in capsys.readouterr().out


def test_stage_one_missing_code_fails(tmp_path):
    from measure.records import MeasureError
    from measure.steps import main
    log = write(tmp_path, "stage1_code0_db = 0.1\nstage1_code1_db = 6.0\nstage1_code2_db = 12.3\n")
    with pytest.raises(MeasureError, match="stage1_code3_db"):
        main([log, "--prefix", "stage1_code", "--codes", "4"])
