import pytest

from crobit import corners


def test_whole_number_reads_a_count_as_signoff_writes_it():
    assert corners.whole_number("12") == 12
    assert corners.whole_number("24.0") == 24
    for bad in ("12.5", "twelve", "", "nan"):
        with pytest.raises(ValueError):
            corners.whole_number(bad)
