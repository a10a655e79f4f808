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

* Q1, 25 unit npn at the centre of a 15 x 15 array inside a ring of dummies, each its own
* instance: the kit draws every npn13G2's area with a 10% sigma whatever its size, so only the
* count cuts the ratio error of Q1 against Q8, which is PTAT and which the output trim can't
* take out. 25 and 200 units put it at 2.1% sigma (3.5% with 9 and 72). Self-heating is off:
* at a few nA per device it is far below a millikelvin, and the thermal node stalls the solver
* at zero current.
XQ1_01 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_02 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_03 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_04 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_05 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_06 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_07 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_08 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_09 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_10 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_11 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_12 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_13 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_14 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_15 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_16 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_17 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_18 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_19 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_20 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_21 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_22 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_23 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_24 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_25 VA VA VSS VSS npn13G2 Nx=1 selft=0

* Q8, 200 unit npn around Q1
XQ8_001 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_002 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_003 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_004 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_005 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_006 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_007 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_008 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_009 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_010 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_011 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_012 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_013 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_014 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_015 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_016 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_017 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_018 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_019 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_020 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_021 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_022 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_023 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_024 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_025 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_026 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_027 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_028 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_029 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_030 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_031 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_032 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_033 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_034 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_035 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_036 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_037 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_038 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_039 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_040 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_041 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_042 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_043 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_044 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_045 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_046 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_047 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_048 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_049 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_050 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_051 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_052 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_053 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_054 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_055 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_056 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_057 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_058 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_059 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_060 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_061 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_062 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_063 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_064 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_065 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_066 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_067 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_068 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_069 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_070 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_071 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_072 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_073 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_074 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_075 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_076 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_077 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_078 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_079 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_080 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_081 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_082 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_083 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_084 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_085 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_086 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_087 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_088 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_089 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_090 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_091 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_092 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_093 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_094 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_095 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_096 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_097 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_098 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_099 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_100 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_101 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_102 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_103 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_104 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_105 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_106 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_107 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_108 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_109 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_110 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_111 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_112 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_113 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_114 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_115 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_116 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_117 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_118 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_119 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_120 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_121 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_122 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_123 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_124 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_125 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_126 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_127 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_128 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_129 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_130 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_131 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_132 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_133 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_134 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_135 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_136 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_137 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_138 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_139 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_140 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_141 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_142 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_143 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_144 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_145 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_146 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_147 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_148 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_149 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_150 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_151 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_152 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_153 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_154 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_155 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_156 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_157 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_158 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_159 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_160 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_161 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_162 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_163 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_164 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_165 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_166 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_167 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_168 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_169 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_170 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_171 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_172 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_173 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_174 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_175 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_176 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_177 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_178 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_179 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_180 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_181 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_182 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_183 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_184 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_185 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_186 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_187 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_188 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_189 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_190 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_191 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_192 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_193 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_194 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_195 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_196 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_197 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_198 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_199 E8 E8 VSS VSS npn13G2 Nx=1 selft=0
XQ8_200 E8 E8 VSS VSS npn13G2 Nx=1 selft=0

* R1 sets I_PTAT = Vt ln 8 / R1, about 50 nA. R1 is drawn as 2 units of 187.18 um and
* each R2 as 18 of 200 um, interdigitated; here each is one device of the same total
* length, which LVS sees the same after merging series units.
XR1 VB E8 VSS rhigh w=0.5u l=374.36u

* R2 from VA and from VB. R2/R1 = 9.62 centres the slope of VREF between the crossings of
* the MOS against the passive corners, with Q1 at 25 units and every block drawn (about
* 30 uV/C for each 10 um of R1), so curvature alone is left at tt
XR2A VA VSS VSS rhigh w=0.5u l=3600u
XR2B VB VSS VSS rhigh w=0.5u l=3600u
.ends bandgap_core
