import pytest

from benches.blockrun import BlockRunError, Corner, compose, figures, set_params


def test_set_params_changes_only_the_named_value():
    text = ".param vcp=1.05 vref=1.05 test=0\nR1 a b 1k\n"
    changed = set_params(text, {"vcp": 0.97, "test": 1})
    assert ".param vcp=0.97 vref=1.05 test=1" in changed
    assert "R1 a b 1k" in changed


def test_set_params_missing_name_fails():
    with pytest.raises(BlockRunError):
        set_params(".param vref=1.05\n", {"vcp": 1.0})


def test_set_params_twice_defined_fails():
    with pytest.raises(BlockRunError):
        set_params(".param vcp=1\n.param vcp=2\n", {"vcp": 1.1})


def test_figures_from_a_log():
    log = ("phase_error_deg = -0.125\nt_cal               =  6.625301e-07\nnot a figure = here\n"
           "vq_v                =  1.049788e+00 from=  1.500000e-06 to=  2.000000e-06\n")
    assert figures(log) == {"phase_error_deg": -0.125, "t_cal": 6.625301e-07, "vq_v": 1.049788}


def test_corner_needs_the_sign_off_environment(tmp_path):
    with pytest.raises(BlockRunError):
        Corner({"SIGNOFF_DIR": str(tmp_path)})


def test_compose_puts_models_after_the_title(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    corner = Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                     "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
                     "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    text = compose(corner, "* title\n.include $ROOT/spice/x.sp\n.param a=1\n", {"a": 2})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {header}"
    assert "$ROOT" not in text
    assert ".param a=2" in text
