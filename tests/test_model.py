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
# Pre-reference, supply monitor and hand-over, the model's defaults but VPRE 2.5% below the target
HOLD = {"vpre": 0.59, "vpre_slope": 0, "vpre_supply": 2e-3, "monitor_rise": 2.4, "monitor_fall": 1.95,
        "handover_delay": 85e-6, "refok_delay": 50e-6}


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


def held(vdd, temp_c=27):
    """VREF before the hand-over at the default buffer offset."""
    return HOLD["vpre"] + HOLD["vpre_supply"] * (vdd - 3.3)


def instance(name, code, high="VDD", supply="VDD"):
    pins = "\n".join(f"R{name}{k} {high if code >> k & 1 else 0} {name}T{k} 10k" for k in range(5))
    trims = " ".join(f"{name}T{k}" for k in range(5))
    return (f"{pins}\nN{name} {supply} 0 {trims} {name}VREF {name}OK assra_fit\nC{name} {name}VREF 0 2p\n"
            f"RL{name} {name}VREF 0 10Meg")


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
    card = " ".join(f"{key}={value}" for key, value in HOLD.items())
    circuit = "\n".join([f".model assra_fit assra {card}", "VSUP VSUPPLY 0 PWL(0 0 1u 3.3)", "RSUP VSUPPLY VDD 1",
                         "VTRIM PINHI 0 PWL(0 0 1u 3.3)", instance("B", 16, high="PINHI"),
                         ".options klu", ".tran 1u 800u 0 0.5u"])
    simulate(osdi, tmp_path, circuit, "run\nwrdata ramp.txt v(BVREF) v(BOK) v(VDD)")
    time, vref, ready, vdd = read(tmp_path / "ramp.txt").T
    final = 0.605 * LOAD

    # The core's state enters the 1% band ln(100) time constants after the supply, the hand-over
    # follows one delay later and REF_OK the other.
    settled = TAU * math.log(100)
    handover = settled + HOLD["handover_delay"]
    refok = handover + HOLD["refok_delay"]

    # VREF on the pre-reference until the hand-over, then on the target
    before = (time > 5e-6) & (time < handover - 10e-6)
    assert numpy.allclose(vref[before], held(3.3) * LOAD, rtol=1e-4)
    assert vref[-1] == pytest.approx(final, rel=1e-4)

    # REF_OK low while VREF is more than 1% off, high from one delay after the hand-over
    off = numpy.abs(vref - final) > 0.01 * final
    assert off.sum() > 100
    assert numpy.all(ready[off] < 1e-3)
    high = time[(ready > vdd / 2) & (vdd > 1)]
    assert high[0] == pytest.approx(refok, abs=5e-6)
    assert numpy.all(numpy.diff(high) < 1e-6 + 1e-9)


def test_supply_between_the_thresholds(osdi, tmp_path):
    # Three supplies stop at 2.2 V, between the monitor's thresholds: a slow rise from zero, and a
    # fall from 3.3 V, and the third falls on to 1.8 V, below the falling threshold.
    stop, below = 2.2, 1.8
    card = " ".join(f"{key}={value}" for key, value in HOLD.items())
    circuit = "\n".join([
        f".model assra_fit assra {card}",
        f"VUP UP 0 PWL(0 0 1m {stop} 3m {stop})",
        f"VDOWN DOWN 0 PWL(0 0 1m 3.3 1.5m 3.3 2m {stop} 3m {stop})",
        f"VBELOW BELOW 0 PWL(0 0 1m 3.3 1.5m 3.3 2m {stop} 2.2m {below} 3m {below})",
        instance("A", 16, high="UP", supply="UP"), instance("B", 16, high="DOWN", supply="DOWN"),
        instance("C", 16, high="BELOW", supply="BELOW"), ".options klu", ".tran 2u 3m 0 2u"])
    simulate(osdi, tmp_path, circuit, "run\nwrdata ramps.txt v(AVREF) v(AOK) v(BVREF) v(BOK) v(CVREF) v(COK) v(UP)")
    time, rising, rising_ok, falling, falling_ok, below_vref, below_ok, up = read(tmp_path / "ramps.txt").T
    late = time > 2.5e-3

    # rising: the monitor still reads bad, so REF_OK is low and VREF holds VPRE
    assert numpy.all(rising_ok[time > 0.5e-3] < 1e-3)
    assert numpy.allclose(rising[late], held(stop) * LOAD, rtol=1e-5)
    assert numpy.allclose(up[late], stop)

    # falling: the monitor still reads good, so REF_OK stays high and VREF on the target
    assert numpy.allclose(falling_ok[time > 1.4e-3], numpy.interp(time[time > 1.4e-3], [1.5e-3, 2e-3], [3.3, stop]),
                          rtol=1e-3)
    assert numpy.allclose(falling[late], 0.605 * LOAD, rtol=1e-5)

    # below the falling threshold REF_OK falls and VREF returns to VPRE
    assert numpy.all(below_ok[late] < 1e-3)
    assert numpy.allclose(below_vref[late], held(below) * LOAD, rtol=1e-5)
