* ASSRA bandgap core: Banba current-mode core on npn13G2, 1:8

.subckt bandgap_core VDD VSS PG VA VB IOUT ISENSE IBIAS

* Matched PMOS sources, W/L 1/80 as two l=40u in series. At 90 nA they sit in strong
* inversion (VSG near 1.2 V), so their VTh mismatch moves the branch currents little.
* as and ad are for two 0.5u fingers.
XP1A VA PG P1 VDD sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=2.36u pd=1.26u
XP1B P1 PG VDD VDD sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=2.36u pd=1.26u
XP2A VB PG P2 VDD sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=2.36u pd=1.26u
XP2B P2 PG VDD VDD sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=2.36u pd=1.26u

* Output branch into the trim ladder, same size as the core branches
XP3A IOUT PG P3 VDD sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=2.36u pd=1.26u
XP3B P3 PG VDD VDD sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=2.36u pd=1.26u

* Half copy for the false-state sense, quarter copy for the error amplifier's tail
XP4A ISENSE PG P4 VDD sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4B P4 PG VDD VDD sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP5A IBIAS PG P5 VDD sg13_hv_pmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP5B P5 PG VDD VDD sg13_hv_pmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Q1, nine unit npn at the centre of a 9 x 9 array, each its own instance so that
* each draws its own area. Self-heating is off: at a few nA per device it is far
* below a millikelvin, and the thermal node stalls the solver at zero current.
XQ1_1 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_7 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_8 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_9 VA VA VSS VSS npn13G2 Nx=1 selft=0

* Q8, 72 unit npn around Q1
XQ8_01 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_02 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_03 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_04 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_05 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_06 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_07 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_08 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_09 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_10 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_11 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_12 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_13 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_14 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_15 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_16 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_17 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_18 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_19 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_20 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_21 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_22 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_23 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_24 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_25 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_26 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_27 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_28 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_29 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_30 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_31 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_32 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_33 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_34 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_35 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_36 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_37 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_38 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_39 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_40 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_41 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_42 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_43 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_44 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_45 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_46 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_47 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_48 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_49 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_50 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_51 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_52 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_53 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_54 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_55 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_56 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_57 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_58 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_59 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_60 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_61 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_62 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_63 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_64 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_65 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_66 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_67 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_68 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_69 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_70 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_71 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_72 E8 E8 VSS VSS npn13G2 Nx=1 selft=0

* R1 sets I_PTAT = Vt ln 8 / R1, about 50 nA. R1 is drawn as 2 units of 200 um and
* each R2 as 18, interdigitated; here each is one device of the same total length,
* which LVS sees the same after merging series units.
XR1 VB E8 VSS rhigh w=0.5u l=400u

* R2 from VA and from VB: R2/R1 = 9 gives the flattest VTAP over 0 to 70 C with this
* kit's npn13G2 at nine units and rhigh
XR2A VA VSS VSS rhigh w=0.5u l=3600u
XR2B VB VSS VSS rhigh w=0.5u l=3600u
.ends bandgap_core
