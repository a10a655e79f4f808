ASSRA supply rejection at 100 Hz from the running state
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
meas ac psrr_db find rejection at=100
meas ac pg_tracking find tracking at=100
wrdata psrr_ac.txt rejection tracking
* an operating point off the running state gets a failing figure
if $running = 0
  let psrr_db = 0
end
echo "psrr_db = $&psrr_db"
.endc
.end
