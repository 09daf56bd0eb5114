import pytest

from sasir import spread


def test_summary_known_answer_in_both_orders():
    for values in ([0.99, 1.01, 1.00], [1.01, 0.99, 1.00]):
        figures = spread.summary(values)
        assert figures["mean"] == pytest.approx(1.0)
        assert figures["sigma"] == pytest.approx(0.01)
        assert figures["lowest"] == pytest.approx(0.99)
        assert figures["highest"] == pytest.approx(1.01)


def test_summary_refuses_too_few_or_garbled_figures():
    with pytest.raises(ValueError):
        spread.summary([1.0])
    with pytest.raises(ValueError):
        spread.summary([1.0, float("nan")])


def test_nominal_only_closes_the_control_before_the_repeat():
    deck = ".control\ntran 1n 40u\necho fcr\nalterparam shift=1\nreset\ntran 1n 40u\n.endc\n.end\n"
    assert spread.nominal_only(deck) == ".control\ntran 1n 40u\necho fcr\n.endc\n.end\n"
    assert spread.nominal_only("tran 1n 1u\n") == "tran 1n 1u\n"
