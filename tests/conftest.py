# ==============================================================================
# conftest.py   fixtures shared by the model's tests
# ==============================================================================

import pytest

from hagladder import model


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    model.compile_models(folder)
    return folder
