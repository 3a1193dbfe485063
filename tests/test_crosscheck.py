import pytest

from atchain.characterise import constraints, corners, liberty, ngspice
from conftest import CASES, ROOT

DECKS = CASES / "characterise"
NETLIST = ROOT / "build" / "extracted" / "at_dffr_1.spice"
CAPTURE = 3.0       # ns, the CLK edge of the setup and hold decks
HALF_RAMP = 0.0155  # ns, half of an 18.6 ps slew's full ramp


@pytest.fixture(scope="module")
def typical():
    text = (ROOT / "lib" / "atchain_typ_1p20V_25C.lib").read_text()
    return liberty.cell(liberty.parse(text), "at_dffr_1")


def simulate(name, folder, expected, finished=ngspice.TRANSIENT, **fields):
    assert NETLIST.is_file(), f"{NETLIST} is built by the views stage"
    models = corners.kit_ngspice() / "models" / "cornerMOSlv.lib"
    deck = (DECKS / name).read_text().format(models=models, netlist=NETLIST, **fields)
    return ngspice.run(deck, folder, expected, {"q_cross"}, finished)


def group(cell, pin, kind="timing", **attributes):
    for entry in cell.find("pin", pin)[0].groups:
        if entry.kind == kind and all(entry.attributes.get(key) == value for key, value in attributes.items()):
            return entry
    raise AssertionError(f"no {kind} group with {attributes} on {pin}")


def first_value(entry, kind):
    return liberty.values(entry.find(kind)[0])[0][0]


def bisect(name, tmp_path, nominal, capture_value):
    """Least offset in ps at which Q ends at capture_value and crossed 50% within the settling window,
    which at the fastest clock is the CLK to Q delay and PUSHOUT of it again."""
    def passes(offset):
        edge = CAPTURE + (offset / 1000 if name == "hold_rise.sp" else -offset / 1000)
        values = simulate(name, tmp_path / f"{name}{offset}", ["q_start", "q_end", "q_cross"],
                          clock_start=f"{CAPTURE - HALF_RAMP:.4f}", clock_end=f"{CAPTURE + HALF_RAMP:.4f}",
                          data_start=f"{edge - HALF_RAMP:.4f}", data_end=f"{edge + HALF_RAMP:.4f}")
        assert values["q_start"] > 1.1, "the load pulse left no one"
        if abs(values["q_end"] - 1.2 * capture_value) > 0.12:
            return False
        return values["q_cross"] * 1e9 <= CAPTURE + (1 + constraints.PUSHOUT) * nominal

    low, high = -300, 500
    assert not passes(low) and passes(high)
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if passes(middle) else (middle, high)
    return high


def test_setup_against_bisection(typical, tmp_path):
    nominal = first_value(group(typical, "Q", related_pin="CLK"), "cell_fall")
    found = bisect("setup_fall.sp", tmp_path, nominal, 0)
    committed = first_value(group(typical, "D", timing_type="setup_rising"), "fall_constraint") * 1000
    assert found == pytest.approx(committed, abs=3)


def test_hold_against_bisection(typical, tmp_path):
    nominal = first_value(group(typical, "Q", related_pin="CLK"), "cell_fall")
    found = bisect("hold_rise.sp", tmp_path, nominal, 0)
    committed = first_value(group(typical, "D", timing_type="hold_rising"), "rise_constraint") * 1000
    assert found == pytest.approx(committed, abs=3)


def test_energy_against_supply_charge(typical, tmp_path):
    values = simulate("clock_edge.sp", tmp_path / "energy", ["supply_charge", "q_end"], data="1.2")
    assert values["q_end"] > 1.15
    leakage = float(typical.attributes["cell_leakage_power"]) * 1e-12 * 3e-9
    energy = (-values["supply_charge"] * 1.2 - leakage - 1e-15 * 1.2 ** 2) * 1e12
    committed = first_value(group(typical, "Q", "internal_power", related_pin="CLK"), "rise_power")
    assert energy == pytest.approx(committed, rel=0.05)


def test_leakage_against_operating_point(typical, tmp_path):
    values = simulate("reset_state.sp", tmp_path / "leakage", ["supply", "q_level"], ngspice.OPERATING_POINT)
    assert values["q_level"] < 0.05
    leakage = -values["supply"] * 1.2 * 1e12
    states = {entry.attributes["when"]: float(entry.attributes["value"]) for entry in typical.find("leakage_power")}
    assert leakage == pytest.approx(states["!CLK&!D&!RESET_B&!Q"], rel=0.02)
