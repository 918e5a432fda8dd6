"""Generated tables spliced into a hand-written document."""

import pytest

from zedrail.doctables import BEGIN, END, splice


def test_splice_replaces_only_between_the_lines():
    doc = f"head\n{BEGIN}\nold\n{END}\ntail\n"
    assert splice(doc, "new\n") == f"head\n{BEGIN}\nnew\n{END}\ntail\n"


@pytest.mark.parametrize("doc", ["no lines\n", f"{END}\n{BEGIN}\n", f"{BEGIN}\n{BEGIN}\n{END}\n",
                                 f"{BEGIN}\nno end\n"])
def test_a_document_without_one_begin_before_one_end_is_refused(doc):
    with pytest.raises(ValueError, match="one BEGIN line"):
        splice(doc, "x\n")
