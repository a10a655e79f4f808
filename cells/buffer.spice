* ASSRA output buffer, unity gain once the top level joins INN to OUT
.subckt buffer VDD VSS INP INN OUT NBIAS

* PMOS bias from NBIAS
XMNB PBIAS NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the NBIAS diode, 10 nA
XMPB PBIAS PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit for the PMOS sources below

* first stage
* The pair sits in its own well on TAIL. With the well on VDD, 60 um2 of gate to well on each
* input pulled VSEL and VREF down with every supply edge.
XMPT TAIL PBIAS VDD VDD sg13_hv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 units, 30 nA tail
XMP1 MIR INN TAIL TAIL sg13_hv_pmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 60 um2 for 0.8 mV pair offset sigma, own well on TAIL
XMP2 X INP TAIL TAIL sg13_hv_pmos w=6u l=10u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as XMP1
XMN1 MIR MIR VSS VSS sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 80 um2, mirror adds 1.2 mV sigma, larger costs phase
XMN2 X MIR VSS VSS sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as XMN1

* output stage
XMN3 OUT X VSS VSS sg13_hv_nmos w=10u l=2.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ deep subthreshold at 150 nA, short L keeps X light
XMP3A OUT PBIAS VDD VDD sg13_hv_pmos w=7u l=10u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 21 units in all, 210 nA at tt: the 60 nA load and slewing 2 pF, 120 nA at slow_cold
XMP3B OUT PBIAS VDD VDD sg13_hv_pmos w=7u l=10u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ same as XMP3A
XMP3C OUT PBIAS VDD VDD sg13_hv_pmos w=7u l=10u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ same as XMP3A

* Miller compensation with a nulling resistor
* 1.35 MOhm moves the Miller zero into the left half plane near the 2 pF output pole.
* It is rhigh, not triode NMOS with their gates on VDD, whose gate capacitance coupled
* every supply edge into X.
XRZ X Z VSS rhigh w=0.5u l=496u $ 1.35 MOhm
XCC Z OUT cap_cmim w=19u l=19u $ 0.54 pF, crossover near 90 kHz

.ends buffer
