* ASSRA model fit: the trim ladder on the core's output current, at code {code}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)}

VSUP VSUPPLY 0 DC {vdd}
RSUP VSUPPLY VDD 1

* the core's output branch, as the core bench measured it
IOUT VDD IN DC {iout}
XCIN IN 0 cparasitic c=30f

XLADDER VDD 0 IN TAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_ladder
VT0 P0 0 DC {vdd*b0}
VT1 P1 0 DC {vdd*b1}
VT2 P2 0 DC {vdd*b2}
VT3 P3 0 DC {vdd*b3}
VT4 P4 0 DC {vdd*b4}
RT0 P0 TRIM0 10k
RT1 P1 TRIM1 10k
RT2 P2 TRIM2 10k
RT3 P3 TRIM3 10k
RT4 P4 TRIM4 10k

* the handover's comparator and mux, and the buffer's input
XCTAP TAP 0 cparasitic c=60f
