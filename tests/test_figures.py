import pytest

from kurbiq import figures

LOG = "Circuit: bench\ncode = 7\nvctl_v = 0.166\nNo. of Data Rows : 133\nhd3_dbc = -66.9\n"


def test_printed_keeps_the_order_and_the_sign():
    assert figures.printed(LOG) == [("code", 7.0), ("vctl_v", 0.166), ("hd3_dbc", -66.9)]


def test_named_reads_the_names_asked_for():
    assert figures.named(LOG, ("hd3_dbc", "code")) == {"hd3_dbc": -66.9, "code": 7.0}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("code = 7", "code = 7V"), "code is not a number"),
    (LOG.replace("code = 7", "code = nan"), "code is printed as 'nan'"),
    (LOG + "code = 8\n", "code is printed twice"),
    (LOG.replace("hd3_dbc = -66.9\n", ""), "no hd3_dbc"),
    ("", "no code"),
])
def test_named_refuses_a_missing_or_garbled_figure(text, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.named(text, ("code", "hd3_dbc"))


def test_printed_passes_over_a_garbled_figure_only_when_not_strict():
    text = LOG + "pm_deg = inf\n"
    with pytest.raises(figures.FigureError):
        figures.printed(text)
    assert figures.printed(text, strict=False)[-1] == ("hd3_dbc", -66.9)
