ASSRA bandgap core with its error amplifier, started by the pre-reference, into the trim ladder
.include ../../cells/prereference.spice
.include ../../cells/bandgap_core.spice
.include ../../cells/error_amp.spice
.include ../../cells/trim_ladder.spice

VSUP VSUPPLY 0 PWL(0 0 1u {vdd})
RSUP VSUPPLY VDD 1

* neighbours as in the top level, the ladder at midscale
XPRE VDD 0 VPRE NBIAS PG ISENSE CORE_OK prereference
XCORE VDD 0 PG VA VB IOUT ISENSE IBIAS bandgap_core
XAMP VDD 0 VB VA PG IBIAS NBIAS CORE_OK error_amp
XLADDER VDD 0 IOUT VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_ladder
VPIN PIN 0 PWL(0 0 1u {vdd})
RT0 0 TRIM0 10k
RT1 0 TRIM1 10k
RT2 0 TRIM2 10k
RT3 0 TRIM3 10k
RT4 PIN TRIM4 10k

* loads of the handover and the buffer, and the top level's wire loads
XCVTAP VTAP 0 cparasitic c=60f
XCVPRE VPRE 0 cparasitic c=60f
XCNBIAS NBIAS 0 cparasitic c=60f
XCCOREOK CORE_OK 0 cparasitic c=30f
XWPG PG 0 cparasitic c=20f
XWVA VA 0 cparasitic c=5f
XWVB VB 0 cparasitic c=5f
XWIBIAS IBIAS 0 cparasitic c=5f
XWISENSE ISENSE 0 cparasitic c=10f
XWIOUT IOUT 0 cparasitic c=5f

.tran 1u 600u 0 0.5u
.save v(VDD) v(VTAP) v(VA) v(VB) v(PG) v(ISENSE) v(XPRE.KICKEN) i(VSUP)

.control
run
meas tran tap_v find v(VTAP) at=600u
meas tran tap_early_v find v(VTAP) at=550u
meas tran va_v find v(VA) at=600u
meas tran vb_v find v(VB) at=600u
meas tran pg_v find v(PG) at=600u
meas tran sense_v find v(ISENSE) at=600u
meas tran idd avg i(VSUP) from=550u to=600u
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
let drift_uv = abs(tap_v - tap_early_v) * 1e6
echo "drift_uv = $&drift_uv"

* the kick: when it ends, and the core's current there and after, from VTAP
let half = v(VDD)[length(time) - 1] / 2
meas tran kick_end when v(XPRE.KICKEN)=$&half fall=last
meas tran release_v find v(VTAP) at=kick_end
meas tran peak_v max v(VTAP) from=kick_end to=600u
meas tran dip_v min v(VTAP) from=kick_end to=600u
let release_pct = 100 * release_v / tap_v
let peak_pct = 100 * peak_v / tap_v
let dip_pct = 100 * dip_v / tap_v
let kick_end_us = kick_end * 1e6
echo "kick_end_us = $&kick_end_us"
echo "release_pct = $&release_pct"
echo "peak_pct = $&peak_pct"
echo "dip_pct = $&dip_pct"
.endc
.end
