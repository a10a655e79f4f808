* ASSRA model fit: the output buffer on the VREF pin load, biased by the pre-reference
VSUP VSUPPLY 0 DC {vdd} PWL(0 0 1u {vdd})
RSUP VSUPPLY VDD 1

* The pre-reference runs with its core-state detector satisfied, as it is once the core runs:
* 50 nA into ISENSE and the kick's output on a PG-like pull-up.
XPRE VDD 0 VPRE NBIAS KICK ISENSE CORE_OK prereference
IISENSE 0 ISENSE DC 50n PWL(0 0 1u 50n)
RKICK KICK VDD 100Meg
CKICK KICK 0 1.5p
XCVPRE VPRE 0 cparasitic c=60f
XCCOREOK CORE_OK 0 cparasitic c=30f

* VSEL: the tap through the ladder and the handover's switch
VTAP TAPSOURCE 0 DC {vtap} PWL(0 0 1u {vtap})
RTAP TAPSOURCE VSEL 3Meg
XCVSEL VSEL 0 cparasitic c=15f

* buffer, its supply read by a 0 V source
VBUFFER VDD BUFFERVDD 0
XBUF BUFFERVDD 0 VSEL VREF VREF NBIAS buffer
XCNBIAS NBIAS 0 cparasitic c=15f

* VREF pin
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg
XWVREF VREF 0 cparasitic c=10f
