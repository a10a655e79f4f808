ASSRA brown-out: dips to 1.2 V for 200 us and to 0 V for 10 us with 1 us edges, and a slow droop
.include ../cells/assra.spice

* Power-up, running until 1.2 ms, dip to 1.2 V, running from 1.402 ms, dip to 0 V at 2.4 ms,
* running from 2.412 ms, then a droop to the lowest rail of 2.97 V in 10 us at 3.6 ms, held for
* 100 us and back in 10 us, to the end. The code pins follow the rail.
.param ramp=1u droop=10u
VSUP VSUPPLY 0 PWL(0 0 {ramp} {vdd} 1.2m {vdd} {1.2m+ramp} 1.2 {1.4m+ramp} 1.2 {1.4m+2*ramp} {vdd}
+ 2.4m {vdd} {2.4m+ramp} 0 {2.41m+ramp} 0 {2.41m+2*ramp} {vdd}
+ 3.6m {vdd} {3.6m+droop} 2.97 {3.7m+droop} 2.97 {3.7m+2*droop} {vdd})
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

* A 0.25 us step limit: with the extracted core and 0.5 us, the transient stopped with a time step
* too small at a Q8 unit on the 0 V dip's falling edge at fast_hot.
.tran 1u 4m 0 0.25u
.save v(VREF) v(REF_OK) v(VDD) v(XASSRA.XPRE.KICKEN) i(VSUP)

.control
run
wrdata brownout.txt v(VREF) v(REF_OK) v(VDD) v(XASSRA.XPRE.KICKEN) i(VSUP)
.endc
.end
