import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
GENERATORS = XSCHEM / "gen"

CELLS = sorted(
    {path.stem for path in XSCHEM.glob("*.sch")}
    | {path.stem for path in GENERATORS.glob("*.py") if path.stem != "sheet"}
)


def makefile_cells():
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("CELLS :="):
            return line.split(":=")[1].split()
    return []


def test_cells_match_makefile():
    assert CELLS == sorted(makefile_cells())


GENERATED = sorted(path.stem for path in GENERATORS.glob("*.py") if path.stem != "sheet")


@pytest.mark.parametrize("cell", GENERATED)
def test_schematic_matches_generator(cell, tmp_path):
    generator = GENERATORS / f"{cell}.py"
    committed = XSCHEM / f"{cell}.sch"
    assert generator.exists(), f"xschem/{cell}.sch has no generator"
    assert committed.exists(), f"xschem/gen/{cell}.py has no committed schematic"

    subprocess.run([sys.executable, str(generator), str(tmp_path)], cwd=tmp_path, check=True)

    generated = (tmp_path / f"{cell}.sch").read_bytes()
    assert generated == committed.read_bytes(), f"xschem/{cell}.sch differs from what xschem/gen/{cell}.py writes"
