# Pending list rules
import re
from pathlib import Path

import pytest

from qualtick import pending

CITED = re.compile(r"(?<![\w/.-])((?:plan|qualtick):[\w./*:-]*[\w*])")


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_parses_and_holds_no_accuracy_gate():
    rows = pending.read("signoff/pending")
    assert rows
    assert pending.accuracy_rows(rows) == []


@pytest.mark.parametrize("key", ["qualtick:arcs:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/cell_rise",
                                 "qualtick:reference", "qualtick:goals:kit_median_error_tt_0p70v_25c_constraints_pct",
                                 "plan:heldout", "plan:timed_path"])
def test_accuracy_row_fails(tmp_path, key):
    path = write(tmp_path, f"qualtick:liberty:ff_0p77v_0c/present  not built\n{key}  missed by 6 %\n")
    assert pending.main(path) == 1


def test_part_rows_pass(tmp_path):
    path = write(tmp_path, "qualtick:liberty:ff_0p77v_0c/present  not built\nplan:study  not built\n")
    assert pending.main(path) == 0


def test_missing_list_fails(tmp_path):
    assert pending.main(tmp_path / "nothing") == 1


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no reason"):
        pending.read(write(tmp_path, "plan:study\n"))


def test_garbled_key_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="does not parse"):
        pending.read(write(tmp_path, "qualtick plan study  not built\n"))


def unlisted(text, rows):
    """Pending-row names cited in a text, and those of them that the list does not hold."""
    cited = sorted(set(CITED.findall(text)))
    held = {key for key, _ in rows}
    return cited, [name for name in cited if name not in held]


def test_review_cites_only_rows_on_the_list():
    cited, missing = unlisted(Path("doc/design_review.rst").read_text(), pending.read("signoff/pending"))
    print(f"design review cites {len(cited)} pending rows: {', '.join(cited)}")
    assert cited
    assert missing == []


def test_made_up_cited_row_fails(tmp_path):
    rows = pending.read(write(tmp_path, "plan:study  not built\nqualtick:liberty:ff_0p77v_0c/present  not built\n"))
    text = ("Pending as ``plan:study`` and ``qualtick:liberty:ff_0p77v_0c/present``, with ``plan:nokit`` and "
            "``qualtick:liberty:nokit_corner/present`` made up. Cold corners wait on plan:nokit/cold.")
    cited, missing = unlisted(text, rows)
    print(f"cited {cited}, not on the list {missing}")
    assert missing == ["plan:nokit", "plan:nokit/cold", "qualtick:liberty:nokit_corner/present"]
