import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SECTION = "## Using the library"
EXPECTED = {"bias_mirror": (".subckt bias_mirror VSS VDD IN OUT\n", 5),
            "divider": (".subckt divider TOP MID BOTTOM VSS\n", 4)}


def example(text):
    """The first python block of the section on using the library."""
    start = text.find(SECTION + "\n")
    if start < 0:
        raise ValueError(f"no section '{SECTION}'")
    following = text.find("\n## ", start + len(SECTION))
    section = text[start:following if following >= 0 else len(text)]
    found = re.search(r"^```python\n(.*?)^```$", section, re.DOTALL | re.MULTILINE)
    if found is None:
        raise ValueError(f"section '{SECTION}' holds no python block")
    return found.group(1)


def test_example_writes_gds_and_spice(tmp_path):
    code = example((ROOT / "README.md").read_text())
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]))
    run = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=environment, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    for name, (header, count) in EXPECTED.items():
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
        text = (tmp_path / f"{name}.spice").read_text()
        assert header in text
        assert sum(line.startswith("X") for line in text.splitlines()) == count


def test_example_is_found_in_its_section():
    text = f"# title\n\n{SECTION}\n\nWords.\n\n```python\nprint(1)\n```\n\n## Next\n\n```python\nprint(2)\n```\n"
    assert example(text) == "print(1)\n"


@pytest.mark.parametrize("text, reason", [
    ("# title\n\n## Build and test\n\n```python\nprint(1)\n```\n", "no section"),
    (f"# title\n\n{SECTION}\n\nWords.\n\n## Next\n\n```python\nprint(2)\n```\n", "holds no python block"),
    (f"# title\n\n{SECTION}\n\n```python\nprint(1)\n", "holds no python block"),
    ("", "no section"),
])
def test_missing_or_broken_example_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        example(text)
