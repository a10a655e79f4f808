* ASSRA top level: wires the six blocks, with estimated wire loads

.subckt assra VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK

XPRE VDD VSS VPRE NBIAS PG ISENSE CORE_OK prereference
XCORE VDD VSS PG VA VB IOUT ISENSE IBIAS bandgap_core
XAMP VDD VSS VB VA PG IBIAS NBIAS CORE_OK error_amp
XLADDER VDD VSS IOUT VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_ladder
XHAND VDD VSS VPRE VTAP NBIAS CORE_OK VSEL REF_OK handover
XBUF VDD VSS VSEL VREF VREF NBIAS buffer

* Wire loads between blocks, from the floorplan's run lengths
XWPG PG VSS cparasitic c=20f
XWVA VA VSS cparasitic c=5f
XWVB VB VSS cparasitic c=5f
XWIBIAS IBIAS VSS cparasitic c=5f
XWISENSE ISENSE VSS cparasitic c=10f
XWIOUT IOUT VSS cparasitic c=5f
XWVTAP VTAP VSS cparasitic c=10f
XWVPRE VPRE VSS cparasitic c=10f
XWNBIAS NBIAS VSS cparasitic c=15f
XWCOREOK CORE_OK VSS cparasitic c=10f
XWVSEL VSEL VSS cparasitic c=5f
XWVREF VREF VSS cparasitic c=10f
XWREFOK REF_OK VSS cparasitic c=10f

.ends assra
