# SPICE reading tests
import pytest

from scirect import spice


@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("0.19p", 0.19e-12), ("1.38947e-14", 1.38947e-14), ("2meg", 2e6), ("1m", 1e-3),
    ("10fF", 10e-15), ("1um", 1e-6), ("-3k", -3e3), (".5", 0.5), ("4.7kohm", 4.7e3),
])
def test_numbers_read(text, value):
    print(f"{text} reads {spice.number(text)}")
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.1q", "half", "1u2", "", "u1", "1e"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError, match="not a number"):
        spice.number(text)


def test_lines_are_joined_and_comments_dropped():
    text = "* title\nX0 A B\n+ C D sg13_lv_nmos w=1u $ note\n\nC0 A 0 1f ; note\n"
    lines = spice.logical_lines(text)
    print(lines)
    assert lines == [(2, "X0 A B C D sg13_lv_nmos w=1u"), (5, "C0 A 0 1f")]


def test_continuation_without_a_line_fails():
    with pytest.raises(ValueError, match="continuation"):
        spice.logical_lines("* title\n+ w=1u\n")
