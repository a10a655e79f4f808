* ASSRA error amplifier: PMOS-input two-stage Miller, output referred to VDD

.subckt error_amp VDD VSS INP INN OUT IBIAS NBIAS EN

* Input pair on the core's half-copy tail (about 45 nA). Bulk on the tail so the
* pair keeps its VSG at VA near 0.55 V. Its offset reaches VREF about six times
* over (R_ladder/R1), so 256 um2 keeps VTh sigma near 0.4 mV.
XM1 D1 INN IBIAS IBIAS sg13_hv_pmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM2 D2 INP IBIAS IBIAS sg13_hv_pmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* NMOS diode loads and the fold. In weak inversion a mirror's VTh mismatch adds to the
* input offset one for one, so every mirror device carries 5 MOhm of rhigh in its
* source: gm R near 1.5 cuts that share by 2.5.
XM3 D1 D1 S3 VSS sg13_hv_nmos w=6u l=30u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4 D2 D2 S4 VSS sg13_hv_nmos w=6u l=30u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5 OUT1 D1 S5 VSS sg13_hv_nmos w=6u l=30u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM6 D6 D2 S6 VSS sg13_hv_nmos w=6u l=30u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XR3 S3 VSS VSS rhigh w=0.5u l=1838u
XR4 S4 VSS VSS rhigh w=0.5u l=1838u
XR5 S5 VSS VSS rhigh w=0.5u l=1838u
XR6 S6 VSS VSS rhigh w=0.5u l=1838u

* Fold to a PMOS load at VDD, so the first stage output sits near VDD - VSG
XM7 D6 D6 S7 VDD sg13_hv_pmos w=4u l=30u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 OUT1 D6 S8 VDD sg13_hv_pmos w=4u l=30u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR7 VDD S7 VSS rhigh w=0.5u l=1838u
XR8 VDD S8 VSS rhigh w=0.5u l=1838u

* Second stage: PMOS common source from VDD. Through the Miller capacitor it
* becomes a diode to VDD above the dominant pole, so PG follows the rail.
XM9 OUT OUT1 VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sink on the pre-reference's NBIAS, three units for about 30 nA. It must not
* follow the core current: with a self-biased sink a dead core kept the
* second stage dead too, and PG settled back at VDD after every kick.
XM10A OUT NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10B OUT NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10C OUT NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Miller capacitor with a series resistor past 1/gm9 to move the zero. 1.5 pF and
* 2.2 MOhm keep 61 degrees at slow_cold with the keep-alive tail.
XCC OUT1 CZ cap_cmim w=32u l=32u
XRZ CZ OUT VSS rhigh w=0.5u l=800u

* Hold while the kick runs (EN low). OUT1 is tied to HOLD, a diode copy of XM9 on the
* sink's current, so the second stage carries exactly the sink current and leaves PG
* to the kick. When EN rises, OUT1 starts at its working point: held at VDD instead,
* it had to slew half a volt first, PG ran past the core's running point, and the
* core fell back into its false state.
XM11 OUT1 EN HOLD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 HOLD HOLD VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM13A HOLD NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13B HOLD NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13C HOLD NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Keep-alive tail: one NBIAS unit from the pre-reference, so the first stage is biased
* before the core runs.
XM14 PKA PKA VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 PKA NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 IBIAS PKA VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends error_amp
