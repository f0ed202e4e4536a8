import pytest

from benches.corners_summary import read_case, residual_table, sweep_lines, table
from measure.waveform import MeasurementError


def write(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    return path


def test_reads_the_figures_of_a_run(tmp_path):
    path = write(tmp_path, "starting\nacquire slow_cold lo_err=-8.0: initial_error_deg=-10.9, "
                           "final_error_deg=0.21, settled_error_deg=0.18, settled_rms_deg=0.09, "
                           "lock_time_us=2.61, t_cal_us=0.6\nNot a sign-off.\n")
    case = read_case(path)
    assert case["corner"] == "slow_cold"
    assert case["at"] == "lo_err=-8.0"
    assert case["figures"]["lock_time_us"] == pytest.approx(2.61)
    assert case["figures"]["initial_error_deg"] == pytest.approx(-10.9)
    assert case["miss"] == ""


def test_a_run_without_figures_is_a_miss(tmp_path):
    path = write(tmp_path, "acquire fast_hot lo_err=8.0: the command of bench acquire exited with 1\n")
    case = read_case(path)
    assert case["figures"] == {}
    assert "exited with 1" in case["miss"]
    assert "exited with 1" in table([("fast_hot_plus", case)])


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_case(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError):
        read_case(write(tmp_path, "ngspice stopped\n"))


def test_sweep_lines_keep_the_worst_switch_and_list_misses(tmp_path):
    done = read_case(write(tmp_path, "track_switch tt: switch_i_kohm_at_85=0.738, switch_max_kohm=0.795\n"))
    text = sweep_lines([("track_switch_tt", done)])
    assert "switch_max_kohm = 0.795" in text
    assert "at_85" not in text
    failed = read_case(write(tmp_path, "headroom slow_cold: the command of bench headroom exited with 1\n"))
    assert "exited with 1" in sweep_lines([("headroom_slow_cold", failed)])


def test_spread_figures_are_left_out_and_garbled_ones_are_a_miss(tmp_path):
    case = read_case(write(tmp_path, "track_switch tt: di_before=-3.1e-09..-2.5e-09, switch_max_kohm=0.795\n"))
    assert case["figures"] == {"switch_max_kohm": pytest.approx(0.795)}
    garbled = read_case(write(tmp_path, "acquire tt: lock_time_us=2.0.7, settled_error_deg=0.1\n"))
    assert garbled["figures"] == {}
    assert "2.0.7" in garbled["miss"]


def test_residual_table_reads_the_worse_figure_and_lists_misses(tmp_path):
    settled = read_case(write(tmp_path, "loop slow_cold lo_err=-8.0: phase_error_minus8_deg=-0.41, "
                                        "prediction_error_deg=-0.12, remaining_deg=0.02, fit_rms_deg=0.003, "
                                        "phase_error_deg=-0.41\n"))
    text = residual_table([("slow_cold_minus8_loop", settled)])
    assert "| -0.410 | -0.120 | 0.020 | 0.003 | settled |" in text
    unsettled = read_case(write(tmp_path, "loop fast_hot lo_err=-8.0: remaining_deg=0.09, fit_rms_deg=0.004\n"))
    assert "no residual" in residual_table([("fast_hot_minus8_loop", unsettled)])


def test_residual_table_takes_per_case_figures_in_either_order(tmp_path):
    for order in (("0.012", "-0.031"), ("-0.031", "0.012")):
        case = read_case(write(tmp_path, f"loop tt: remaining_deg_plus8={order[0]}, "
                                         f"remaining_deg_minus8={order[1]}, fit_rms_deg_minus8=0.004, "
                                         "phase_error_deg=-0.14\n"))
        assert "| -0.140 |  | -0.031 | 0.004 | settled |" in residual_table([("tt_loop", case)])
