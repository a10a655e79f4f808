* ASSRA model fit: the pre-reference into the handover, on a slow supply ramp up, a plateau and a ramp down
* The supply carries a DC value for the operating points and the ramp for the transient.
VSUP VSUPPLY 0 DC {vdd} PWL(0 0 {rise} {top} {rise+hold} {top} {rise+hold+fall} 0)
RSUP VSUPPLY VDD 1

* The pre-reference runs with its core-state detector satisfied from the start, as it is once
* the core runs: 50 nA into ISENSE and the kick's output on a PG-like pull-up.
XPRE VDD 0 VPRE NBIAS KICK ISENSE CORE_OK prereference
IISENSE 0 ISENSE DC 50n
RKICK KICK VDD 100Meg
CKICK KICK 0 1.5p

* VTAP from the ladder's resistance at the running level
VTAP TAPSOURCE 0 DC {vtap}
RTAP TAPSOURCE VTAP 3Meg

XHAND VDD 0 VPRE VTAP NBIAS CORE_OK VSEL REF_OK handover

* next stages: the buffer's input, the REF_OK pin, and the wire loads
XCVSEL VSEL 0 cparasitic c=50f
XCREFOK REF_OK 0 cparasitic c=100f
XCVPRE VPRE 0 cparasitic c=60f
XCNBIAS NBIAS 0 cparasitic c=60f
XCCOREOK CORE_OK 0 cparasitic c=30f
XCVTAP VTAP 0 cparasitic c=60f
XWISENSE ISENSE 0 cparasitic c=10f
