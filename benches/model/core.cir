* ASSRA model fit: the bandgap core with its amplifier, started by the pre-reference, into the trim ladder
* Sources carry a DC value for the operating points and a 1 us ramp for the power-up.
VSUP VSUPPLY 0 DC {vdd} PWL(0 0 1u {vdd})
RSUP VSUPPLY VDD 1

XPRE VDD 0 VPRE NBIAS PG ISENSE CORE_OK prereference
XCORE VDD 0 PG VA VB IOUT ISENSE IBIAS bandgap_core
XAMP VDD 0 VB VA PG IBIAS NBIAS CORE_OK error_amp

* ladder at midscale, its current read by a 0 V source
VLADDER IOUT LADDER 0
XLADDER VDD 0 LADDER VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_ladder
VPIN PIN 0 DC {vdd} PWL(0 0 1u {vdd})
RT0 0 TRIM0 10k
RT1 0 TRIM1 10k
RT2 0 TRIM2 10k
RT3 0 TRIM3 10k
RT4 PIN TRIM4 10k

* next stages: the handover's comparator and mux, the buffer's input, and the wire loads
XCVTAP VTAP 0 cparasitic c=60f
XCIOUT IOUT 0 cparasitic c=30f
XCVPRE VPRE 0 cparasitic c=60f
XCNBIAS NBIAS 0 cparasitic c=60f
XCCOREOK CORE_OK 0 cparasitic c=30f
XWPG PG 0 cparasitic c=20f
XWVA VA 0 cparasitic c=5f
XWVB VB 0 cparasitic c=5f
XWIBIAS IBIAS 0 cparasitic c=5f
XWISENSE ISENSE 0 cparasitic c=10f
