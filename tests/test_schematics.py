import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def makefile_cells():
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("CELLS :="):
            return line.split(":=")[1].split()
    return []


def test_every_schematic_is_a_cell():
    schematics = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
    assert schematics, "no schematics under xschem/"
    assert schematics == sorted(makefile_cells())
