import pytest

from celfvc import once


class Counter:
    def __init__(self, value):
        self.value, self.calls = value, 0

    def __call__(self):
        self.calls += 1
        return self.value


@pytest.fixture(autouse=True)
def fresh():
    once.forget()
    yield
    once.forget()


def test_computes_once_for_the_same_inputs():
    compute = Counter({"level": 0.4543})
    assert once.once("bias_settled", compute, (16,)) == {"level": 0.4543}
    assert once.once("bias_settled", compute, (16,)) == {"level": 0.4543}
    assert compute.calls == 1


def test_other_inputs_or_names_compute_again():
    compute = Counter(1.0)
    once.once("bias_settled", compute, (16,))
    once.once("bias_settled", compute, (15,))
    once.once("bias_other", compute, (16,))
    assert compute.calls == 3


def test_a_failure_is_not_kept():
    def failing():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        once.once("bias_settled", failing, ())
    assert once.once("bias_settled", Counter(2.0), ()) == 2.0
