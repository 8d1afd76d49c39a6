import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

LOG = """Circuit: vref_bias start-up delay and output currents for the model
ota_final           =  1.002880e-06 from=  1.300000e-05 to=  1.500000e-05
on_time             =  1.550748e-06
start_delay = 5.50748E-07
ib_bg = 9.9783E-07
ib_ota = 1.00288E-06
bias_rail = 3.00803E-06
"""


def deck_text(name):
    return (model.DECKS / (name + ".sp")).read_text()


def test_every_deck_is_known_and_every_known_deck_exists():
    decks = {path.stem for path in model.DECKS.glob("*.sp")}
    assert decks == set(model.PRINTED) == set(model.WRITTEN)


@pytest.mark.parametrize("name", sorted(model.PRINTED))
def test_deck_prints_and_writes_what_the_bench_reads(name):
    text = deck_text(name)
    lines = text.splitlines()
    assert lines[0].strip() and not lines[0].startswith((".", "*"))
    assert lines[-1].strip() == ".end"
    for value in model.PRINTED[name]:
        assert re.search(r'^echo "%s = \$&\w+"$' % value, text, re.MULTILINE), value
    for output in model.WRITTEN[name]:
        assert re.search(r"^wrdata %s " % re.escape(output), text, re.MULTILINE), output


@pytest.mark.parametrize("name", sorted(model.PRINTED))
def test_deck_fills(name):
    filled = model.fill(deck_text(name), "/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in filled
    assert ".include /run/cells.spice" in filled
    assert "$SIGNOFF" not in filled and "$ROOT" not in filled


def test_fill_refuses_a_deck_without_the_header():
    with pytest.raises(model.BenchError):
        model.fill("title\n.include $SIGNOFF_NETLIST\n.end\n", "h", "n")


def test_fill_refuses_a_deck_without_a_title():
    with pytest.raises(model.BenchError):
        model.fill(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.end\n", "h", "n")


def test_fill_refuses_an_unknown_signoff_variable():
    with pytest.raises(model.BenchError):
        model.fill("title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n"
                   ".include $SIGNOFF_EXTRA\n.end\n", "h", "n")


def test_printed_values():
    values = model.printed(LOG, model.PRINTED["bias"], "bias")
    assert values == {"start_delay": 5.50748e-07, "ib_bg": 9.9783e-07, "ib_ota": 1.00288e-06,
                      "bias_rail": 3.00803e-06}


def test_measure_lines_are_not_printed_values():
    with pytest.raises(model.BenchError, match="no ota_final"):
        model.printed(LOG, ["ota_final"], "bias")


def test_missing_value_fails():
    log = LOG.replace("ib_ota = 1.00288E-06\n", "")
    with pytest.raises(model.BenchError, match="no ib_ota"):
        model.printed(log, model.PRINTED["bias"], "bias")


def test_garbled_value_fails():
    # an echo of a vector that a failed measure never made
    log = LOG.replace("start_delay = 5.50748E-07", "start_delay = $&delay")
    with pytest.raises(model.BenchError, match="start_delay"):
        model.printed(log, model.PRINTED["bias"], "bias")


def test_nan_value_fails():
    log = LOG.replace("ib_bg = 9.9783E-07", "ib_bg = nan")
    with pytest.raises(model.BenchError, match="ib_bg"):
        model.printed(log, model.PRINTED["bias"], "bias")


def test_value_printed_twice_fails():
    with pytest.raises(model.BenchError, match="twice"):
        model.printed(LOG + "ib_bg = 1e-06\n", model.PRINTED["bias"], "bias")


# input diodes that stand in for a block left out of a deck, and the
# schematic device that each copies
DIODES = {"xdota": ("vref_rldo_aux", "MO0"), "xdbg": ("vref_bandgap", "M8")}


def schematic_device(cell, name):
    text = (ROOT / "xschem" / (cell + ".sch")).read_text()
    match = re.search(r"\{name=%s (.*)\}$" % name, text, re.MULTILINE)
    assert match, "%s has no device %s" % (cell, name)
    return dict(re.findall(r"(\w+)=([^\s\"']+)(?=\s|$)", match.group(1)))


@pytest.mark.parametrize("name", sorted(model.PRINTED))
def test_stand_in_diodes_match_their_schematic_devices(name):
    for line in deck_text(name).splitlines():
        fields = line.split()
        if not fields or fields[0] not in DIODES:
            continue
        cell, device = DIODES[fields[0]]
        original = schematic_device(cell, device)
        instance = dict(field.split("=", 1) for field in fields[6:])
        assert fields[1] == fields[2], "%s must be diode-connected" % fields[0]
        assert fields[5] == "sky130_fd_pr__" + original["model"]
        width, length, fingers = float(instance["w"]), float(instance["l"]), int(instance["nf"])
        assert (width, length, fingers) == (float(original["W"]), float(original["L"]), int(original["nf"]))
        unit = width / fingers
        assert float(instance["ad"]) == pytest.approx((fingers + 1) // 2 * unit * 0.29)
        assert float(instance["as"]) == pytest.approx((fingers + 2) // 2 * unit * 0.29)
        assert float(instance["pd"]) == pytest.approx(2 * ((fingers + 1) // 2) * (unit + 0.29))
        assert float(instance["ps"]) == pytest.approx(2 * ((fingers + 2) // 2) * (unit + 0.29))


def step_record(drift):
    times = np.arange(0, 12e-6, 5e-9)
    vref = 1.5 + drift * times / 2e-6
    after = times >= 2e-6
    vref[after] = 1.5 + drift - 0.6e-3 * (1 - np.exp(-(times[after] - 2e-6) / 1e-6))
    return times, vref


def test_settled_step_record_passes():
    model.check_settled(*step_record(3e-6))


def test_step_record_drifting_before_its_step_fails():
    with pytest.raises(model.BenchError, match="before the load step"):
        model.check_settled(*step_record(170e-6))


def test_step_record_without_its_step_fails():
    times, vref = step_record(0)
    with pytest.raises(model.BenchError, match="does not cover"):
        model.check_settled(times[times < 2e-6], vref[times < 2e-6])
