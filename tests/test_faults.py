# Planted faults: every patch of the sign-off faults applies to the tree
import subprocess
import tomllib
from pathlib import Path

import pytest

FAULTS = [entry["patch"] for entry in tomllib.loads(Path("signoff/qualtick.toml").read_text()).get("fault", [])]


@pytest.mark.parametrize("patch", FAULTS)
def test_fault_patch_applies_and_says_it_is_deliberate(patch):
    text = Path(patch).read_text()
    assert text.startswith("Deliberate test bug:"), f"{patch} does not begin by saying it is a deliberate test bug"
    check = subprocess.run(["git", "apply", "--check", patch], capture_output=True, text=True)
    print(f"{patch}: {check.returncode} {check.stderr.strip()}")
    assert check.returncode == 0, check.stderr


def test_patch_that_no_longer_applies_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: a hunk that matches nothing.\n\n"
                     "--- a/qualtick/liberty.py\n+++ b/qualtick/liberty.py\n@@ -1,1 +1,1 @@\n-no such line\n+x\n")
    check = subprocess.run(["git", "apply", "--check", str(stale)], capture_output=True, text=True)
    assert check.returncode != 0
