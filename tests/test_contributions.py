"""The mismatch groups of assra/contributions.py and the binary raw reader of assra/spice.py."""

import struct

import pytest

from assra import contributions, spice

CORE = """* a core in miniature
.subckt bandgap_core VDD VSS PG VA VB IOUT ISENSE IBIAS
XP1A VA PG P1 VDD sg13_hv_pmos w=1u l=40u ng=2
XQ1_01 VA VA VSS VSS npn13G2 Nx=1 selft=0
XR1 VB E8 VSS rhigh w=0.5u l=374u
.ends bandgap_core
"""

AMP = """.subckt error_amp VDD VSS INP INN OUT IBIAS NBIAS EN
X5 IBIAS INP d2 IBIAS sg13_hv_pmos ad=1.36p w=4u l=16u
X8 out1 d1 s5 VSS sg13_hv_nmos w=3u l=30u
X0 net_1 s3 VSS rhigh l=0.22975m w=0.5u b=0
X10 OUT out1 VDD VDD sg13_hv_pmos w=2u l=2u
X20 out1 cz cap_cmim l=32u w=32u
.ends error_amp
"""


def kept_lines(text, cell, group):
    copy, kept = contributions.frozen_copy(text, cell, group)
    drawing = [line.split()[0] for line in copy.splitlines() if contributions.device(line) and "mm_ok=0" not in line]
    return drawing, kept


def test_device_reads_model_nets_and_params():
    model, nets, params = contributions.device("XR1 VB E8 VSS rhigh w=0.5u l=374u $ comment")
    assert (model, nets, params) == ("rhigh", ["VB", "E8", "VSS"], "w=0.5u l=374u")
    assert contributions.device("XPRE VDD VSS VPRE NBIAS PG ISENSE CORE_OK prereference") is None
    assert contributions.device("* XR1 VB E8 VSS rhigh") is None


def test_each_group_draws_only_its_devices():
    assert kept_lines(CORE, "bandgap_core", "npn") == (["XQ1_01"], 1)
    assert kept_lines(CORE, "bandgap_core", "core_resistors") == (["XR1"], 1)
    assert kept_lines(CORE, "bandgap_core", "core_sources") == (["XP1A"], 1)
    assert kept_lines(AMP, "error_amp", "amp_pair") == (["X5"], 1)
    assert kept_lines(AMP, "error_amp", "amp_mirrors") == (["X8", "X0"], 2)
    assert kept_lines(AMP, "error_amp", "rest") == (["X10", "X20"], 2)


def test_groups_split_every_device_once():
    for text, cell in ((CORE, "bandgap_core"), (AMP, "error_amp")):
        devices = [contributions.device(line) for line in text.splitlines()]
        for found in filter(None, devices):
            owners = [name for name, (_, test) in contributions.GROUPS.items() if test(cell, *found)]
            assert len(owners) == 1, (found, owners)


def test_frozen_copy_keeps_the_comment_after_the_switch():
    copy, _ = contributions.frozen_copy("XR1 VB E8 VSS rhigh w=0.5u l=374u $ R1\n", "bandgap_core", "npn")
    assert copy == "XR1 VB E8 VSS rhigh w=0.5u l=374u mm_ok=0 $ R1\n"


def binary_raw(path, names, points):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)] + ["Binary:"]
    data = b"".join(struct.pack(f"<{len(names)}d", *point) for point in points)
    path.write_bytes(("\n".join(head) + "\n").encode() + data)


def test_last_binary_values_reads_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    binary_raw(path, ["time", "v(vref)", "v(xassra.pg)", "i(vsup)"], [(0, 0.1, 1.0, 5), (1e-3, 0.6, 2.1, 7)])
    assert spice.last_binary_values(path) == {"vref": 0.6, "xassra.pg": 2.1}


def test_last_binary_values_refuses_a_cut_file(tmp_path):
    path = tmp_path / "state.raw"
    binary_raw(path, ["time", "v(vref)"], [(0, 0.1), (1e-3, 0.6)])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(spice.SimulationError):
        spice.last_binary_values(path)
