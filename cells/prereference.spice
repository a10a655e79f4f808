* ASSRA pre-reference: self-biased bias, start-up, core-state detector and kick
.subckt prereference VDD VSS VPRE NBIAS KICK ISENSE CORE_OK

* Beta multiplier
* XNM1 and the eight XNM2 units run near weak inversion, so the loop current is about
* n Vt ln(8) / R, 10 nA at tt. It is PTAT over rhigh, which the detector relies on.
XPM1 NREF PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit PMOS, long for output resistance
XPM2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit PMOS
XNM1 NREF NREF VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit NMOS
XNM2a PBIAS NREF NDEG VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 units, density ratio 8
XNM2b PBIAS NREF NDEG VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XNM2c PBIAS NREF NDEG VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XNM2d PBIAS NREF NDEG VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XNM2e PBIAS NREF NDEG VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XNM2f PBIAS NREF NDEG VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XNM2g PBIAS NREF NDEG VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XNM2h PBIAS NREF NDEG VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XRD1 NDEG RDMID VSS rhigh w=0.5u l=1060u $ 2 x 3.4 MOhm sets 10 nA at tt
XRD2 RDMID VSS VSS rhigh w=0.5u l=1060u $ second half

* VPRE
* VTOP sits near the diode's temperature-flat point, about 0.8 V, and VPRE is three quarters of
* it. The divider draws more current as VTOP rises, which starves the diode at a slow corner and
* takes a third off the process shift of VTOP. A single diode on VPRE spread from 544 to 724 mV
* over MOS, rhigh and temperature corners, this one from 571 to 640 mV. The 50 um2 of gate also
* keeps VTOP from following the loop's start-up surge.
XPV1 VTOP PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four units, 40 nA at tt
XPV2 VTOP PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XPV3 VTOP PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XPV4 VTOP PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XNV VTOP VTOP VSS VSS sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, flat over temperature at the 10 nA left by the divider
XRV1 VTOP RV1 VSS rhigh w=0.5u l=1060u $ 8 x 3.4 MOhm, 30 nA, two units above VPRE
XRV2 RV1 VPRE VSS rhigh w=0.5u l=1060u $ unit
XRV3 VPRE RV3 VSS rhigh w=0.5u l=1060u $ six units below VPRE
XRV4 RV3 RV4 VSS rhigh w=0.5u l=1060u $ unit
XRV5 RV4 RV5 VSS rhigh w=0.5u l=1060u $ unit
XRV6 RV5 RV6 VSS rhigh w=0.5u l=1060u $ unit
XRV7 RV6 RV7 VSS rhigh w=0.5u l=1060u $ unit
XRV8 RV7 VSS VSS rhigh w=0.5u l=1060u $ unit
XCV VPRE VSS cap_cmim w=35u l=35u $ 2 pF, soaks up the charge the buffer's input well throws onto VSEL as it starts

* NBIAS
XPN NBIAS PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit copy
XNN NBIAS NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ consumer cell, so 1:1

* Start-up
* STARTN starts at 0 V on its capacitor, so XPS injects into NREF as soon as VDD exceeds a
* PMOS threshold. The running loop then charges STARTN to VDD through XPC, which turns XPS
* fully off.
XPC STARTN PBIAS VDD VDD sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 units, charges STARTN in about 10 us
XCS STARTN VSS cap_cmim w=8u l=8u $ 100 fF holds STARTN low against gate coupling on a 1 us ramp
XPS NREF STARTN VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ injector, about 1 uA when fully on

* Running flag
* XPR copies the injector at 4x. STARTING is held high by XPR itself, with no bias, until
* the injector carries less than a quarter of the unit current, so RUN is low while the
* reference is dead or still starting.
XPR STARTING STARTN VDD VDD sg13_hv_pmos w=1.2u l=10u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 4x injector
XNR STARTING NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit sink
XPRI RUN STARTING VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits crowbar on the slow edge
XNRI RUN STARTING VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPRI

* Sense resistor
XRS1 ISENSE RS1 VSS rhigh w=0.5u l=1800u $ 6 x 4.9 MOhm, three times R2 of the core
XRS2 RS1 RS2 VSS rhigh w=0.5u l=1800u $ unit
XRS3 RS2 RS3 VSS rhigh w=0.5u l=1800u $ unit
XRS4 RS3 RS4 VSS rhigh w=0.5u l=1800u $ unit
XRS5 RS4 RS5 VSS rhigh w=0.5u l=1800u $ unit
XRS6 RS5 VSS VSS rhigh w=0.5u l=1800u $ unit

* Core-state detector
* The input stack runs near moderate inversion on a PTAT-over-rhigh load current. There the
* corner and temperature shifts of its VGS and of the current largely cancel, and the trip
* points stay between 0.72 and 0.84 V.
XDI1 DET ISENSE DS1 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3/40 stack sets the trip VGS
XDI2 DS1 ISENSE DS2 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack
XDI3 DS2 ISENSE DS3 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack
XDI4 DS3 ISENSE VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack
XDL DET PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit load
XDH HYS PBIAS VDD VDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ extra load while CORE_OK is low, about 50 mV of hysteresis
XDHS DET CORE_OK HYS VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch

* ABOVE, and ABOVED that rises about 15 us after it and falls with it
* The kick keeps PG on its copy of the core's sources until ABOVED rises, so the core has come
* to the parked current before the amplifier takes over. Released at the detector's first trip,
* near 70% of the running current, the amplifier took 80 us to settle at the fast corner.
XPA ABOVE DET VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits crowbar on the slow edge
XNA ABOVE DET VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPA
XPW BELOW ABOVE VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XNW BELOW ABOVE VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XPDL ABOVEDS PBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit current, slow rise
XPD ABOVED BELOW ABOVEDS VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XND ABOVED BELOW VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fast fall
XPB BELOWD ABOVED VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, ABOVED rises slowly
XNB BELOWD ABOVED VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XPB

* CORE_OK = RUN and ABOVED
XPG1 CORE_OKB ABOVED VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XPG2 CORE_OKB RUN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XNG1 CORE_OKB ABOVED NAND VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XNG2 NAND RUN VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XPO CORE_OK CORE_OKB VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XNO CORE_OK CORE_OKB VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* KICKEN = RUN and not ABOVED
* The kick ends on the core's own state. Gated by CORE_OK it also waited for RUN, and the
* core ran 25 us past its limit at ten times its current before the amplifier took over.
XPK1 KICKENB BELOWD VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XPK2 KICKENB RUN VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XNK1 KICKENB BELOWD KNAND VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XNK2 KNAND RUN VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XPKO KICKEN KICKENB VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XNKO KICKEN KICKENB VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* Kick
* While KICKEN is high PG is tied to a diode copy of one of the core's PMOS sources that
* carries eight NBIAS units, so the core is parked near 90% of its running current
* whatever the corner, since both currents scale with rhigh. The detector's lag then no
* longer lets the core run far past its limit before the amplifier takes over.
XKA KICKR KICKR KICKM VDD sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=2.36u pd=1.26u $ same as a core source
XKB KICKM KICKR VDD VDD sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.19p ps=2.36u pd=1.26u $ as XKA
XKN1 KICKR NBIAS KICKS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight NBIAS units
XKN2 KICKR NBIAS KICKS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XKN3 KICKR NBIAS KICKS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XKN4 KICKR NBIAS KICKS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XKN5 KICKR NBIAS KICKS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XKN6 KICKR NBIAS KICKS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XKN7 KICKR NBIAS KICKS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XKN8 KICKR NBIAS KICKS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XKS KICKS KICKEN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch at the source, small drop
XKT KICK KICKENB KICKR VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ties PG to the copy

* Node loads
* Every internal switching node carries 100 fF, DET only 13.5 fF so that the detector stays
* fast. The gates move slowly on nA currents, and with only device capacitance on these
* nodes the PSP model returns NaN on some edges and the transient stops.
XCD VDD VSS cap_cmim w=20u l=20u $ 600 fF, keeps logic edges off the local supply
XC1 DET VSS cap_cmim w=3u l=3u $ 13.5 fF
XC2 ABOVE VSS cap_cmim w=8u l=8u $ 100 fF
XC3 CORE_OKB VSS cap_cmim w=8u l=8u $ 100 fF
XC4 NAND VSS cap_cmim w=8u l=8u $ 100 fF
XC5 RUN VSS cap_cmim w=8u l=8u $ 100 fF
XC6 STARTING VDD cap_cmim w=8u l=8u $ 100 fF to VDD, so STARTING rises with a fast supply and RUN stays low
XC7 KICKS VSS cap_cmim w=8u l=8u $ 100 fF
XC8 HYS VSS cap_cmim w=8u l=8u $ 100 fF
XC9 DS1 VSS cap_cmim w=8u l=8u $ 100 fF
XC10 DS2 VSS cap_cmim w=8u l=8u $ 100 fF
XC11 DS3 VSS cap_cmim w=8u l=8u $ 100 fF
XC12 BELOW VSS cap_cmim w=8u l=8u $ 100 fF
XC16 ABOVED VSS cap_cmim w=8u l=8u $ 100 fF, with one unit about 15 us
XC17 BELOWD VSS cap_cmim w=8u l=8u $ 100 fF
XC18 ABOVEDS VSS cap_cmim w=3u l=3u $ 13.5 fF
XC13 KICKENB VSS cap_cmim w=8u l=8u $ 100 fF
XC14 KNAND VSS cap_cmim w=8u l=8u $ 100 fF
XC15 KICKEN VSS cap_cmim w=8u l=8u $ 100 fF
.ends prereference
