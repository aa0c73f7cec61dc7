"""scripts/mim_stack.py: the stacked MIM pairs' terminal order (design review T-8)."""
import glob
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import mim_stack  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mim"


def test_ip_pairs_are_stackable(capsys):
    paths = sorted(glob.glob(str(ROOT / "ip" / "*.spice")))
    assert mim_stack.main(paths) == 0
    out = capsys.readouterr().out
    assert "vr_buf xcc1/xcc2" in out and "stackable" in out


def test_same_order_is_refused():
    assert mim_stack.main([str(CASES / "same_order.spice")]) == 1


def test_reversed_is_accepted_in_either_file_order():
    assert mim_stack.main([str(CASES / "reversed.spice")]) == 0
    assert mim_stack.main([str(CASES / "reversed.spice"), str(CASES / "same_order.spice")]) == 1
    assert mim_stack.main([str(CASES / "same_order.spice"), str(CASES / "reversed.spice")]) == 1


def test_upper_alone_is_refused():
    text = ".subckt c A B\nxup B A sky130_fd_pr__cap_mim_m3_2 w=1 l=1\n.ends c\n"
    (result,) = mim_stack.pairs(mim_stack.mims(text))
    assert result[0] is None and result[2] is False


def test_garbled_and_missing_inputs_fail():
    with pytest.raises(mim_stack.NetlistError):
        mim_stack.main([str(CASES / "garbled.spice")])
    with pytest.raises(FileNotFoundError):
        mim_stack.main([str(CASES / "no_such.spice")])
    assert mim_stack.main([]) == 2
