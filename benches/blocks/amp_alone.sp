amp_alone: error amplifier alone, open-loop DC gain and input offset
.include ../../cells/error_amp.spice

Vsupply vdd 0 dc {vdd}

* tail current as the core's half copy gives it, NBIAS as the pre-reference does
Itail vdd ibias dc 22n
Inbias vdd nbias dc 10n
XMNBIAS nbias nbias 0 0 sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ven en 0 dc {vdd}

* INN fixed at 0.55 V, INP above it by the swept difference and the servo
Vinn inn 0 dc 0.55
Vdiff inp servo dc 0
Eservo servo inn target out 0

Xamp vdd 0 inp inn out ibias nbias en error_amp

* PG line of the core
Cload out 0 0.5p

* OUT is judged where it crosses VDD - 0.9 V
Vtarget target 0 dc {vdd-0.9} ac 0

.control
save v(out) v(target) v(inp) v(inn)

* Find the crossing by a sweep with the servo off
dc vdiff -50m 50m 0.1m
meas dc crossing when v(out)=v(target) cross=1

* The gain is near 1e6, so a finite difference of the sweep is ruled by the solver's
* tolerance on OUT1. We hold OUT on VDD - 0.9 V with a servo from the sweep's crossing
* instead, and read the input difference and the gain there.
alter vdiff dc = $&crossing
alter eservo gain = 1
op
let offset_mv = 1000*(v(inp) - v(inn))
let vout_v = v(out)
set offset_mv = "$&offset_mv"
set vout_v = "$&vout_v"

* 1 uHz lies far below the Miller pole (near 10 mHz)
alter vtarget acmag = 1
ac lin 1 1u 1u
let gain_db = db(v(out)/(v(inp) - v(inn)))
set gain_db = "$&gain_db"

echo "gain_db = $gain_db"
echo "offset_mv = $offset_mv"
echo "vout_v = $vout_v"
.endc

.end
