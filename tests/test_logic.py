import pytest

from tersize.logic import evaluate, greater_than, parse_expression, products


def test_parse_expression():
    assert parse_expression("b3 | b2 & (b1 | b0)") == ("or", "b3", ("and", "b2", ("or", "b1", "b0")))
    assert parse_expression("a&b&c") == ("and", "a", "b", "c")
    for garbled in ("", "a &", "(a | b", "a | b)", "a + b", "& a"):
        with pytest.raises(ValueError):
            parse_expression(garbled)


def test_greater_than_for_every_word():
    bits = ["b3", "b2", "b1", "b0"]
    for k in range(15):
        tree = greater_than(k, bits)
        for value in range(16):
            high = {bit: bool(value >> (3 - index) & 1) for index, bit in enumerate(bits)}
            assert evaluate(tree, high) == (value > k)
    assert greater_than(7, bits) == "b3"
    assert greater_than(15, bits) is False


def test_products_of_greater_than():
    bits = ["b3", "b2", "b1", "b0"]
    assert products(greater_than(0, bits)) == [("b3",), ("b2",), ("b1",), ("b0",)]
    assert products(greater_than(8, bits)) == [("b3", "b2"), ("b3", "b1"), ("b3", "b0")]
    assert products(greater_than(14, bits)) == [("b3", "b2", "b1", "b0")]
    for k in range(15):
        terms = products(greater_than(k, bits))
        for value in range(16):
            high = {bit: bool(value >> (3 - index) & 1) for index, bit in enumerate(bits)}
            assert any(all(high[bit] for bit in term) for term in terms) == (value > k)


def test_products_drop_the_products_that_hold_others():
    assert products(parse_expression("a | a & b | b & c & a")) == [("a",)]
    assert products(parse_expression("(a | b) & (a | c)")) == [("a",), ("b", "c")]
