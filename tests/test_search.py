import pytest

from gaito import search

CLOSING = """case target above every band: band 0, outside raised
searches = 1321
failures = 45
conflicts = 39
search_us = 47.15
unknown_outputs = 0
"""


def test_figures_are_read():
    assert search.figures(CLOSING) == {"searches": 1321, "failures": 45, "conflicts": 39, "search_us": 47.15,
                                       "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    CLOSING.replace("failures = 45\n", ""),
    CLOSING + "failures = 0\n",
    CLOSING.replace("search_us = 47.15", "search_us = 47.15 us"),
    "",
])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        search.figures(text)
