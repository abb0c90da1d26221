"""tests/patches/settled_only.diff (the deliberate test bug tests/test_histories.py applies to
a copy of crell/) against the current tree, without ngspice: it applies exactly (no offset,
no fuzz), says first that it is a deliberate test bug, and makes every edge settled-only;
the product has no switch that does the same (`entries` takes no kinds to need)."""
from __future__ import annotations

import inspect
import subprocess
import sys

from crell.benches import history

from conftest import ROOT, patched_copy

PATCH = ROOT / "tests" / "patches" / "settled_only.diff"
# entries() of a two-input cell whose edges all have a floating and a weak node
PROBE = """
from types import SimpleNamespace
from crell.benches import history
history.kinds = lambda *a: {"floating": {"n1"}, "isolated": set(), "weak": {"n2"}}
print(history.entries(SimpleNamespace(inputs=["A", "B"]), None, (), {}, 1.8))
"""


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("deliberate test bug")


def test_patch_applies_exactly_and_makes_every_edge_settled_only(tmp_path):
    copy = patched_copy(tmp_path, PATCH)
    run = lambda cwd: subprocess.run([sys.executable, "-c", PROBE], cwd=cwd, capture_output=True, text=True)
    patched, current = run(copy), run(ROOT)              # the copy; the tree
    assert patched.returncode == 0 and current.returncode == 0, patched.stderr + current.stderr
    assert patched.stdout.strip() == "((), ())"
    assert current.stdout.strip() == "(('A', 'B'), ('A', 'B'))"


def test_no_switch_turns_entry_histories_off():
    assert list(inspect.signature(history.entries).parameters) == ["cell", "arc", "side", "ops", "vdd"]
