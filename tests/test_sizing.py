import pytest

from kirtile.sizing import fingers


@pytest.mark.parametrize("width, count", [(0.15, 1), (3.0, 1), (3.01, 2), (6.0, 2), (12.0, 4), (12.01, 5), (100.0, 34)])
def test_fingers(width, count):
    assert fingers(width) == count
