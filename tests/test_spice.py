import pytest

from posxtal import spice


def test_values_read_echo_and_measure_lines():
    text = "a = 1.5\nb = -2e-3 at= 4e-06\nnoise line\nc = 3 from= 1e-6 to= 2e-6\na = 2\n"
    assert spice.values(text) == {"a": [1.5, 2.0], "b": [-0.002], "c": [3.0]}


def test_garbled_value_lines_are_not_read():
    assert spice.values("a = 1.5.3\nb = failed\n") == {}


def test_one_needs_exactly_one_value():
    with pytest.raises(RuntimeError):
        spice.one({"a": [1.0, 2.0]}, "a")
    with pytest.raises(RuntimeError):
        spice.one({}, "a")


def test_corner_needs_signoff():
    with pytest.raises(RuntimeError):
        spice.Corner({})


@pytest.mark.parametrize("code,bits", [(0, [0, 0, 0, 0, 0]), (16, [1, 0, 0, 0, 0]), (1, [0, 0, 0, 0, 1]), (31, [1] * 5)])
def test_code_bits(code, bits):
    assert spice.code_bits(code) == bits


def test_code_out_of_range():
    with pytest.raises(ValueError):
        spice.code_bits(32)


def test_table_drops_a_repeated_time_and_keeps_a_backward_one(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 2\n1e-9 3\n2e-9 4\n1.5e-9 5\n")
    data = spice.table(path)
    assert list(data[:, 0]) == [0, 1e-9, 2e-9, 1.5e-9]
    assert list(data[:, 1]) == [1, 2, 4, 5]


def test_table_refuses_an_empty_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises((RuntimeError, ValueError)):
        spice.table(path)
