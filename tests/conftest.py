import pytest

from crobit import gmid


@pytest.fixture(scope="session")
def gm_tables():
    """The gm/ID tables that make gmid writes, built here when absent."""
    if not gmid.TABLES.exists():
        gmid.TABLES.parent.mkdir(parents=True, exist_ok=True)
        gmid.build(gmid.TABLES.parent)
    return gmid.TABLES
