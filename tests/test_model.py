import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

MODEL = Path(__file__).parent.parent / "model" / "assra.va"

# A card with every term away from zero, so each one shows in VREF
CARD = {"tap_mid": 0.6012, "tap_slope": 2e-5, "tap_curvature": -1.1e-6, "tap_cubic": 3e-9,
        "tap_supply": 1.5e-3, "base_units": 175, "buffer_offset": -0.8e-3,
        "buffer_offset_slope": 4e-6, "buffer_supply": 2e-4}
LOAD = 10e6 / (10e6 + 100)
TAU = 60e-6
SUPPLY_ON = 1.8


def target(temp_c, code, vdd=3.3):
    rise = temp_c - 27
    vtap = (CARD["tap_mid"] + CARD["tap_slope"] * rise + CARD["tap_curvature"] * rise**2
            + CARD["tap_cubic"] * rise**3 + CARD["tap_supply"] * (vdd - 3.3))
    vtap *= (CARD["base_units"] + code) / (CARD["base_units"] + 16)
    return vtap + CARD["buffer_offset"] + CARD["buffer_offset_slope"] * rise + CARD["buffer_supply"] * (vdd - 3.3)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    output = folder / "assra.osdi"
    run = subprocess.run([tool("openvaf"), str(MODEL), "-o", str(output)], capture_output=True, text=True)
    assert run.returncode == 0 and output.exists(), run.stdout + run.stderr
    return output


def simulate(osdi, folder, circuit, analyses):
    # pre_osdi runs before the netlist is parsed, so the N instance finds its model. A plain osdi
    # command in .control comes after the parse and the instance fails.
    deck = folder / "deck.sp"
    deck.write_text(f"ASSRA model test\n{circuit}\n.control\npre_osdi {osdi}\nset num_threads=1\n"
                    f"set wr_singlescale\nset wr_vecnames\n{analyses}\n.endc\n.end\n")
    run = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def read(path):
    assert path.exists(), f"ngspice did not write {path.name}"
    return numpy.loadtxt(path, skiprows=1, ndmin=2)


def instance(name, code, high="VDD"):
    pins = "\n".join(f"R{name}{k} {high if code >> k & 1 else 0} {name}T{k} 10k" for k in range(5))
    trims = " ".join(f"{name}T{k}" for k in range(5))
    return f"{pins}\nN{name} VDD 0 {trims} {name}VREF {name}OK assra_fit\nC{name} {name}VREF 0 2p\nRL{name} {name}VREF 0 10Meg"


def test_static_levels(osdi, tmp_path):
    card = " ".join(f"{key}={value}" for key, value in CARD.items())
    circuit = "\n".join([f".model assra_fit assra {card}", "VSUP VDD 0 3.3",
                         instance("A", 0), instance("B", 16), instance("C", 31)])
    simulate(osdi, tmp_path, circuit, "op\nwrdata op.txt v(AVREF) v(BVREF) v(CVREF) v(BOK) i(VSUP)\n"
                                      "dc temp 70 70 1\nwrdata hot.txt v(BVREF)")
    _, code0, code16, code31, ready, current = read(tmp_path / "op.txt")[0]
    _, hot = read(tmp_path / "hot.txt")[0]

    # Midscale at 27 C and the ladder law
    assert code16 == pytest.approx((CARD["tap_mid"] + CARD["buffer_offset"]) * LOAD, rel=1e-6)
    assert code0 == pytest.approx(target(27, 0) * LOAD, rel=1e-6)
    assert code31 == pytest.approx(target(27, 31) * LOAD, rel=1e-6)
    assert ready == pytest.approx(3.3, rel=1e-4)
    assert -current == pytest.approx(3 * 0.87e-6, rel=1e-6)

    # Temperature polynomial
    assert hot == pytest.approx(target(70, 16) * LOAD, rel=1e-6)


def test_power_up(osdi, tmp_path):
    circuit = "\n".join([".model assra_fit assra", "VSUP VSUPPLY 0 PWL(0 0 1u 3.3)", "RSUP VSUPPLY VDD 1",
                         "VTRIM PINHI 0 PWL(0 0 1u 3.3)", instance("B", 16, high="PINHI"),
                         ".options klu", ".tran 1u 600u 0 0.5u"])
    simulate(osdi, tmp_path, circuit, "run\nwrdata ramp.txt v(BVREF) v(BOK) v(VDD)")
    time, vref, ready, vdd = read(tmp_path / "ramp.txt").T
    final = 0.605 * LOAD

    # First-order rise from the supply_on crossing
    start = numpy.interp(SUPPLY_ON, vdd, time)
    assert numpy.interp(start + TAU, time, vref) == pytest.approx(final * (1 - math.exp(-1)), rel=0.01)

    # REF_OK low while VREF is more than 1% low, high at the end
    low = vref < 0.99 * final
    assert low.sum() > 100
    assert numpy.all(ready[low] <= vdd[low] / 2)
    assert vref[-1] == pytest.approx(final, rel=1e-3)
    assert ready[-1] > vdd[-1] / 2
