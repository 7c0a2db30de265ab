"""Left-out layers and the pending list."""

import re

from suvira.config import load_config
from conftest import ROOT


def _pending_layers(text):
    return {match.group(1) for match in re.finditer(r"^plan:layer_(\w+)\s", text, re.MULTILINE)}


def test_left_out_layers_stand_on_the_pending_list():
    left_out = set(load_config(ROOT / "suvira.toml").left_out)
    listed = _pending_layers((ROOT / "signoff" / "pending").read_text())
    print(f"left out: {sorted(left_out)}, pending: {sorted(listed)}")
    assert left_out == listed


def test_pending_reader_sees_rows_in_both_directions():
    assert _pending_layers("plan:layer_met1   left out\nplan:fit  not built\n") == {"met1"}
    assert _pending_layers("# plan:layer_met1 in a comment\n") == set()
