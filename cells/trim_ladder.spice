* ASSRA trim ladder: rhigh string with 32 taps and a 5-level NMOS switch tree

.subckt trim_ladder VDD VSS IN TAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* Base resistor Rb, drawn as 177 units of 10.92 um in series; l is their
* merged length (177 x 10.92 um), so that LVS matches the drawn string
XRB T0 VSS VSS rhigh w=0.5u l=1932.84u

* Ladder units Ru, one per code step (35.7 kOhm, 0.525% of Rb + 15.5 Ru). Rb and the units are
* 1.1% shorter than first drawn, so that midscale sits near 604 mV with Q1 of 25 units and the
* step stays under 3.2 mV at slow_cold
XRU01 T1 T0 VSS rhigh w=0.5u l=10.92u
XRU02 T2 T1 VSS rhigh w=0.5u l=10.92u
XRU03 T3 T2 VSS rhigh w=0.5u l=10.92u
XRU04 T4 T3 VSS rhigh w=0.5u l=10.92u
XRU05 T5 T4 VSS rhigh w=0.5u l=10.92u
XRU06 T6 T5 VSS rhigh w=0.5u l=10.92u
XRU07 T7 T6 VSS rhigh w=0.5u l=10.92u
XRU08 T8 T7 VSS rhigh w=0.5u l=10.92u
XRU09 T9 T8 VSS rhigh w=0.5u l=10.92u
XRU10 T10 T9 VSS rhigh w=0.5u l=10.92u
XRU11 T11 T10 VSS rhigh w=0.5u l=10.92u
XRU12 T12 T11 VSS rhigh w=0.5u l=10.92u
XRU13 T13 T12 VSS rhigh w=0.5u l=10.92u
XRU14 T14 T13 VSS rhigh w=0.5u l=10.92u
XRU15 T15 T14 VSS rhigh w=0.5u l=10.92u
XRU16 T16 T15 VSS rhigh w=0.5u l=10.92u
XRU17 T17 T16 VSS rhigh w=0.5u l=10.92u
XRU18 T18 T17 VSS rhigh w=0.5u l=10.92u
XRU19 T19 T18 VSS rhigh w=0.5u l=10.92u
XRU20 T20 T19 VSS rhigh w=0.5u l=10.92u
XRU21 T21 T20 VSS rhigh w=0.5u l=10.92u
XRU22 T22 T21 VSS rhigh w=0.5u l=10.92u
XRU23 T23 T22 VSS rhigh w=0.5u l=10.92u
XRU24 T24 T23 VSS rhigh w=0.5u l=10.92u
XRU25 T25 T24 VSS rhigh w=0.5u l=10.92u
XRU26 T26 T25 VSS rhigh w=0.5u l=10.92u
XRU27 T27 T26 VSS rhigh w=0.5u l=10.92u
XRU28 T28 T27 VSS rhigh w=0.5u l=10.92u
XRU29 T29 T28 VSS rhigh w=0.5u l=10.92u
XRU30 T30 T29 VSS rhigh w=0.5u l=10.92u
XRU31 IN T30 VSS rhigh w=0.5u l=10.92u

* Switch tree, LSB first: each pair passes one of two nodes on to the next level
XN0_0L S1_0 SELB0 T0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_0H S1_0 SEL0 T1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_1L S1_1 SELB0 T2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_1H S1_1 SEL0 T3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_2L S1_2 SELB0 T4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_2H S1_2 SEL0 T5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_3L S1_3 SELB0 T6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_3H S1_3 SEL0 T7 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_4L S1_4 SELB0 T8 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_4H S1_4 SEL0 T9 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_5L S1_5 SELB0 T10 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_5H S1_5 SEL0 T11 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_6L S1_6 SELB0 T12 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_6H S1_6 SEL0 T13 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_7L S1_7 SELB0 T14 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_7H S1_7 SEL0 T15 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_8L S1_8 SELB0 T16 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_8H S1_8 SEL0 T17 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_9L S1_9 SELB0 T18 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_9H S1_9 SEL0 T19 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_10L S1_10 SELB0 T20 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_10H S1_10 SEL0 T21 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_11L S1_11 SELB0 T22 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_11H S1_11 SEL0 T23 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_12L S1_12 SELB0 T24 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_12H S1_12 SEL0 T25 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_13L S1_13 SELB0 T26 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_13H S1_13 SEL0 T27 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_14L S1_14 SELB0 T28 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_14H S1_14 SEL0 T29 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_15L S1_15 SELB0 T30 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN0_15H S1_15 SEL0 IN VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XN1_0L S2_0 SELB1 S1_0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_0H S2_0 SEL1 S1_1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_1L S2_1 SELB1 S1_2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_1H S2_1 SEL1 S1_3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_2L S2_2 SELB1 S1_4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_2H S2_2 SEL1 S1_5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_3L S2_3 SELB1 S1_6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_3H S2_3 SEL1 S1_7 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_4L S2_4 SELB1 S1_8 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_4H S2_4 SEL1 S1_9 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_5L S2_5 SELB1 S1_10 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_5H S2_5 SEL1 S1_11 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_6L S2_6 SELB1 S1_12 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_6H S2_6 SEL1 S1_13 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_7L S2_7 SELB1 S1_14 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1_7H S2_7 SEL1 S1_15 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XN2_0L S3_0 SELB2 S2_0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2_0H S3_0 SEL2 S2_1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2_1L S3_1 SELB2 S2_2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2_1H S3_1 SEL2 S2_3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2_2L S3_2 SELB2 S2_4 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2_2H S3_2 SEL2 S2_5 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2_3L S3_3 SELB2 S2_6 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2_3H S3_3 SEL2 S2_7 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XN3_0L S4_0 SELB3 S3_0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3_0H S4_0 SEL3 S3_1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3_1L S4_1 SELB3 S3_2 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3_1H S4_1 SEL3 S3_3 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XN4_0L TAP SELB4 S4_0 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN4_0H TAP SEL4 S4_1 VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Code inverters: the pin sees one gate, the tree gets both polarities
XIA0 SELB0 TRIM0 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIB0 SELB0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIC0 SEL0 SELB0 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XID0 SEL0 SELB0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIA1 SELB1 TRIM1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIB1 SELB1 TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIC1 SEL1 SELB1 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XID1 SEL1 SELB1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIA2 SELB2 TRIM2 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIB2 SELB2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIC2 SEL2 SELB2 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XID2 SEL2 SELB2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIA3 SELB3 TRIM3 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIB3 SELB3 TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIC3 SEL3 SELB3 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XID3 SEL3 SELB3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIA4 SELB4 TRIM4 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIB4 SELB4 TRIM4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIC4 SEL4 SELB4 VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XID4 SEL4 SELB4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends trim_ladder
