ASSRA power-up: REF_OK and VREF after a supply ramp of {ramp}
.include ../cells/assra.spice

VSUP VSUPPLY 0 PWL(0 0 {ramp} {vdd})
RSUP VSUPPLY VDD 1

VTRIM PINHI 0 PWL(0 0 {ramp} {vdd})
RTRIM0 0 TRIM0 10k
RTRIM1 0 TRIM1 10k
RTRIM2 0 TRIM2 10k
RTRIM3 0 TRIM3 10k
RTRIM4 PINHI TRIM4 10k

XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg

.tran 1u {ramp+1.5m} 0 0.5u
.save v(VREF) v(REF_OK) v(VDD) v(XASSRA.XPRE.KICKEN) i(VSUP) v(XASSRA.VSEL)

.control
run
wrdata startup.txt v(VREF) v(REF_OK) v(VDD) v(XASSRA.XPRE.KICKEN) i(VSUP) v(XASSRA.VSEL)
.endc
.end
