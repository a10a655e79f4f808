ASSRA supply steps: 1 us steps inside 2.97 to 3.63 V while the macro runs
.include ../cells/assra.spice

* Power-up in 1 us, running by 1 ms (slow_cold is ready near 450 us), then 1 us steps, each
* followed by 300 us: to 3.63 V, down to 2.97 V, up to 3.63 V, back to the corner's supply,
* 150 mV toward 3.3 V and back. Where the corner's supply is 3.63 V the step there and the one
* back are void and last 2 us, which benches/steps_post.py skips. The post script repeats this
* schedule and checks it against VDD.
.param edge=1u settle=1m window=300u vlow=2.97 vhigh=3.63
.param vnear={vdd < 3.29 ? vdd+0.15 : vdd-0.15}
.param wtop={abs(vdd-vhigh) > 1m ? window : 2u}
.param t1={settle+wtop} t2={t1+window} t3={t2+window} t4={t3+wtop} t5={t4+window} t6={t5+window}
VSUP VSUPPLY 0 PWL(0 0 {edge} {vdd} {settle} {vdd} {settle+edge} {vhigh}
+ {t1} {vhigh} {t1+edge} {vlow} {t2} {vlow} {t2+edge} {vhigh} {t3} {vhigh} {t3+edge} {vdd}
+ {t4} {vdd} {t4+edge} {vnear} {t5} {vnear} {t5+edge} {vdd} {t6} {vdd})
RSUP VSUPPLY VDD 1

RPIN VSUPPLY PINHI 1k
RTRIM0 0 TRIM0 10k
RTRIM1 0 TRIM1 10k
RTRIM2 0 TRIM2 10k
RTRIM3 0 TRIM3 10k
RTRIM4 PINHI TRIM4 10k

XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg

.tran 1u {t6} 0 0.5u
.save v(VDD) v(VREF) v(REF_OK) v(XASSRA.VSEL) v(XASSRA.VTAP) v(XASSRA.XHAND.gtap) i(VSUP)

.control
run
wrdata steps.txt v(VDD) v(VREF) v(REF_OK) v(XASSRA.VSEL) v(XASSRA.VTAP) v(XASSRA.XHAND.gtap) i(VSUP)
.endc
.end
