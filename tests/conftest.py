import os

import pytest

os.environ.setdefault("PDK", "ihp-sg13g2")


@pytest.fixture
def layout():
    from konlay import tech
    return tech.new_layout()
