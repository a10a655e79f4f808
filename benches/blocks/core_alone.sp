ASSRA bandgap core alone, balance point of a PG sweep
.include ../../cells/bandgap_core.spice

VSUP VDD 0 {vdd}
VSG VDD PGSET 0
RPG PGSET PG 1k

XCORE VDD 0 PG VA VB IOUT ISENSE IBIAS bandgap_core

* next stages: ladder (6.5 MOhm), sense resistor (20 MOhm), amplifier bias diode
VMOUT IOUT OUTLOAD 0
XRL OUTLOAD 0 0 rhigh w=0.5u l=2390u
VMSENSE ISENSE SENSELOAD 0
XRS SENSELOAD 0 0 rhigh w=0.5u l=7350u
VMBIAS IBIAS BIASLOAD 0
XNB BIASLOAD BIASLOAD 0 0 sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(VA) v(VB) v(IOUT) i(VSUP) i(VMOUT) i(VMSENSE) i(VMBIAS)
dc VSG 0.6 2.0 2m
let diff = v(VA) - v(VB)
let ivdd = -i(VSUP)
let ibranch = (ivdd - i(VMOUT) - i(VMSENSE) - i(VMBIAS)) / 2
let vtap = v(IOUT)
meas dc vsg_balance when diff=0 fall=last
meas dc ibalance find ibranch at=vsg_balance
meas dc vtap_balance find vtap at=vsg_balance
let balance_na = ibalance * 1e9
let vtap_mv = vtap_balance * 1e3
echo "balance_na = $&balance_na"
echo "vtap_mv = $&vtap_mv"
.endc
.end
