# ============================================================================
# test_gen_mode.py: the mode deck's select lines against the decoder's map
# ============================================================================
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gen_mode  # noqa: E402
import gen_tgarray as tg  # noqa: E402


def value(expr, code):
    """A select line's deck expression at a code, as ngspice evaluates it."""
    return eval(expr, {"floor": math.floor, "min": min, "abs": abs, "code": code})


@pytest.mark.parametrize("code", gen_mode.CODES)
def test_lines_select_the_code(code):
    on = {n for n in gen_mode.SELECTS if value(gen_mode.level(n), code) == 1}
    assert on == {f"FS{tg.fine_select(code)}", f"CS{code // 16}", "ENN", "ENWB", "ENA"} | \
        {f"FSB{k}" for k in range(16) if k != tg.fine_select(code)} | \
        {f"CSB{k}" for k in range(16) if k != code // 16}


def test_codes_on_two_fine_selects_fail():
    # 0 takes fine select 0, 17 (odd group) takes 14
    with pytest.raises(ValueError):
        gen_mode.fine_of([0, 17])


def test_fsta_left_to_the_boost():
    assert "FSTA" not in gen_mode.SELECTS
