ASSRA supply rejection at 100 Hz, 1 kHz and 10 kHz from the running state
.include ../cells/assra.spice
* assra/bench.py adds the nodesets of every net from a settled power-up, so op
* starts at the running state; the state is checked before anything is measured.

VSUP VSUPPLY 0 DC {vdd} AC 1
RSUP VSUPPLY VDD 1

VTRIM PINHI 0 {vdd}
RTRIM0 0 TRIM0 10k
RTRIM1 0 TRIM1 10k
RTRIM2 0 TRIM2 10k
RTRIM3 0 TRIM3 10k
RTRIM4 PINHI TRIM4 10k

XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg

.control
op
let state_ok = v(REF_OK) gt v(VDD) / 2 and v(XASSRA.CORE_OK) gt v(VDD) / 2 and abs(v(XASSRA.VSEL) - v(XASSRA.VTAP)) lt 1m
echo "state_ok = $&state_ok"
set running = $&state_ok
ac dec 10 10 100k
let rejection = db(v(VDD) / v(VREF))
let tracking = mag(v(XASSRA.PG) / v(VDD))
* where the ripple enters: the core's mirror error (VDD - PG), the tap, the buffer's input
let pg_error = db(v(VDD) / (v(VDD) - v(XASSRA.PG)))
let tap_rejection = db(v(VDD) / v(XASSRA.VTAP))
let sel_rejection = db(v(VDD) / v(XASSRA.VSEL))
meas ac psrr_db find rejection at=100
meas ac psrr_1khz_db find rejection at=1k
meas ac psrr_10khz_db find rejection at=10k
meas ac tap_10khz_db find tap_rejection at=10k
meas ac pg_tracking find tracking at=100
wrdata psrr_ac.txt rejection tracking pg_error tap_rejection sel_rejection
* an operating point off the running state gets a failing figure
if $running = 0
  let psrr_db = 0
  let psrr_1khz_db = 0
  let psrr_10khz_db = 0
end
echo "psrr_db = $&psrr_db"
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_10khz_db = $&psrr_10khz_db"
echo "tap_10khz_db = $&tap_10khz_db"
.endc
.end
