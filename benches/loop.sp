ASSRA loop gain of the bandgap loop and of the buffer loop, Tian's method
* The probed top level, assra_probed, is cells/assra.spice with a 0 V probe between
* the error amplifier and PG and between the buffer output and INN (shorts at DC);
* assra/bench.py writes it in front of this deck, with the nodesets of every net
* from a settled power-up; the state is checked before anything is measured.

VSUP VSUPPLY 0 {vdd}
RSUP VSUPPLY VDD 1

VTRIM PINHI 0 {vdd}
RTRIM0 0 TRIM0 10k
RTRIM1 0 TRIM1 10k
RTRIM2 0 TRIM2 10k
RTRIM3 0 TRIM3 10k
RTRIM4 PINHI TRIM4 10k

XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra_probed
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg

.control
op
let state_ok = v(REF_OK) gt v(VDD) / 2 and v(XASSRA.CORE_OK) gt v(VDD) / 2 and abs(v(XASSRA.VSEL) - v(XASSRA.VTAP)) lt 1m
echo "state_ok = $&state_ok"
set running = $&state_ok

* bandgap loop: voltage, then current injection at PG
ac dec 20 1 10meg
let v1 = v(XASSRA.PGA)
let i1 = i(v.XASSRA.VPROBEPG)
set voltage_pg = $curplot
alter v.xassra.vprobepg acmag=0
alter i.xassra.iprobepg acmag=1
ac dec 20 1 10meg
let v2 = v(XASSRA.PGA)
let i2 = i(v.XASSRA.VPROBEPG)
let t = -1/(1-1/(2*({$voltage_pg}.i1*v2 - {$voltage_pg}.v1*i2) + {$voltage_pg}.v1 + i2))
let tmag = mag(t)
let tphase = 180 / pi * cph(t)
wrdata loop_bandgap.txt tmag tphase
meas ac ugf_bandgap_hz when tmag=1 fall=1
meas ac phase_bandgap find tphase at=ugf_bandgap_hz
let tdb = db(t)
meas ac gain_bandgap_db find tdb at=1
let pm_bandgap_deg = 180 + phase_bandgap - 360 * floor((phase_bandgap + 180) / 360)
meas ac phase_bandgap_1hz find tphase at=1
set pm_bandgap = $&pm_bandgap_deg

* buffer loop
alter i.xassra.iprobepg acmag=0
alter v.xassra.vprobebuf acmag=1
ac dec 20 1 10meg
let v1 = v(VREF)
let i1 = i(v.XASSRA.VPROBEBUF)
set voltage_buf = $curplot
alter v.xassra.vprobebuf acmag=0
alter i.xassra.iprobebuf acmag=1
ac dec 20 1 10meg
let v2 = v(VREF)
let i2 = i(v.XASSRA.VPROBEBUF)
let t = -1/(1-1/(2*({$voltage_buf}.i1*v2 - {$voltage_buf}.v1*i2) + {$voltage_buf}.v1 + i2))
let tmag = mag(t)
let tphase = 180 / pi * cph(t)
wrdata loop_buffer.txt tmag tphase
meas ac ugf_buffer_hz when tmag=1 fall=1
meas ac phase_buffer find tphase at=ugf_buffer_hz
let tdb = db(t)
meas ac gain_buffer_db find tdb at=1
let pm_buffer_deg = 180 + phase_buffer - 360 * floor((phase_buffer + 180) / 360)
meas ac phase_buffer_1hz find tphase at=1
set pm_buffer = $&pm_buffer_deg

if $running = 0
  set pm_bandgap = 0
  set pm_buffer = 0
end
echo "pm_bandgap_deg = $pm_bandgap"
echo "pm_buffer_deg = $pm_buffer"
.endc
.end
