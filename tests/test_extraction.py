import pytest

from assra import extraction

NETLIST = """* bandgap_core, extracted by Magic
.subckt bandgap_core VDD VSS PG VA VB IOUT ISENSE IBIAS
X1 VSS VSS VSS VSS npn13g2 nx=1
X2 VA VA VSS VSS npn13g2 nx=1
X3 e8 e8 VSS VSS npn13g2 nx=1
X4 VSS VSS VA VSS npn13g2 nx=1
X5 VSS VSS VSS VSS sg13_hv_pmos w=1u l=1u
X6 VSS VSS VSS VSS rhigh l=0.2m w=0.5u b=0
Cw0 VSS VSS 1e-15
X7 n1 N1 n1
+ n1 npn13G2 nx=1
X8 VSS VSS VSS
+ VSS npn13g2 nx=1
.ends
"""


def test_drops_only_the_shorted_npn():
    text, dropped = extraction.drop_shorted_npn(NETLIST)
    assert dropped == ["X1", "X7", "X8"]
    kept = [line.split()[0] for line in text.splitlines()]
    assert kept == ["*", ".subckt", "X2", "X3", "X4", "X5", "X6", "Cw0", ".ends"]


@pytest.mark.parametrize("line, shorted", [
    ("X1 VSS VSS VSS VSS npn13g2 nx=1", True),
    ("X2 VA VA VSS VSS npn13g2 nx=1", False),
    ("X3 VSS VSS VSS VDD npn13g2 nx=1", False),
    ("X4 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u", False),
    ("R1 VSS VSS 1e15", False),
    ("* X1 VSS VSS VSS VSS npn13g2", False),
])
def test_shorted_npn(line, shorted):
    assert extraction.is_shorted_npn(line) is shorted


@pytest.mark.parametrize("text", ["", "X1 VSS VSS VSS VSS npn13g2\n", ".subckt a b\n.ends\n.subckt c d\n.ends\n"])
def test_refuses_what_is_not_one_subcircuit(text):
    with pytest.raises(extraction.ExtractionError):
        extraction.drop_shorted_npn(text)


def test_command_writes_the_header_and_fails_on_a_missing_file(tmp_path):
    source, output = tmp_path / "in.spice", tmp_path / "out" / "core.spice"
    source.write_text(NETLIST)
    assert extraction.main([str(source), str(output)]) == 0
    first = output.read_text().splitlines()[0]
    assert first.startswith("* Written by python3 -m assra.extraction") and "3 npn13G2 dropped" in first
    assert extraction.main([str(tmp_path / "absent.spice"), str(output)]) == 1
