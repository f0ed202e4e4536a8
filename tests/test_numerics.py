import pytest

from benches.blockrun import BlockRunError, deck
from benches.numerics import MACRO_TRAN, PROJECT_LINE, PROJECT_TRAN, TIGHT_LINE, replaced


def test_lo_phase_holds_each_line_once():
    text = deck("lo_phase.sp")
    tight = replaced(text, PROJECT_LINE, TIGHT_LINE)
    assert TIGHT_LINE in tight and PROJECT_LINE not in tight
    coarse = replaced(text, PROJECT_TRAN, MACRO_TRAN)
    assert MACRO_TRAN in coarse and PROJECT_TRAN not in coarse


def test_missing_line_fails():
    with pytest.raises(BlockRunError):
        replaced(".tran 1p 10n\n", PROJECT_TRAN, MACRO_TRAN)


def test_repeated_line_fails():
    with pytest.raises(BlockRunError):
        replaced(f"{PROJECT_LINE}\n{PROJECT_LINE}\n", PROJECT_LINE, TIGHT_LINE)
