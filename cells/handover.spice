* ASSRA handover: comparator, delays, latch and VSEL mux
.subckt handover VDD VSS VPRE VTAP NBIAS CORE_OK VSEL REF_OK

* PMOS bias line
XNB1 pbias NBIAS nb1 VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two unit sinks in series, 5 nA
XNB2 nb1 NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second half of the 5 nA sink
XPB pbias pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS unit, 5 nA

* copy of VPRE
XAT atail pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA tail
XAP adiode VPRE atail VDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pair area for a few mV of offset
XAM aout copy atail VDD sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XAP
XAD adiode adiode VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, its drain sits 0.7 V below aout
XAO aout adiode VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XAD
XAC aout VSS cap_cmim w=5u l=5u $ 37 fF, 10% step overshoot at 20 nA bias
XAF VDD aout copy VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide follower, low VGS keeps aout under atail
XAB1 copy NBIAS ab1 VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four in series, 2.5 nA bleed
XAB2 ab1 NBIAS ab2 VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bleed
XAB3 ab2 NBIAS ab3 VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bleed
XAB4 ab3 NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bleed

* half of the copy
* Each diode sits in its own well tied to its source, so both drop the same
* voltage at any current. The current is 1 nA at tt but 40 pA at slow_cold and
* 30 nA at fast_hot, which the follower and its bleed cover.
XDH half half copy copy sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide and short for pA-to-nA at 0.33 V
XDL VSS VSS half half sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches XDH

* comparator, VTAP against half of VPRE plus about 70 mV
* The pair sits in its own well on ctail, so VTAP sees no gate-to-well capacitance to VDD.
XCT ctail pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA tail
XCR cdiode half ctail ctail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
XCI1 cout VTAP ctail ctail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six units against one, n Vt ln 6 of offset
XCI2 cout VTAP ctail ctail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XCI3 cout VTAP ctail ctail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XCI4 cout VTAP ctail ctail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XCI5 cout VTAP ctail ctail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XCI6 cout VTAP ctail ctail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XCD cdiode cdiode VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror unit
XCO cout cdiode VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XCD
XCH cout cdiode chyst VSS sg13_hv_nmos w=0.7u l=4u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 0.7 unit, n Vt ln 1.7 of hysteresis
XCS chyst cmp VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, on while cmp is high
XC2N cstage cout VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second stage
XC2P cstage pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA load, off once cstage is high
XC3N cmpb cstage VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, cstage moves slowly
XC3P cmpb cstage VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits crossbar current
XC4N cmp cmpb VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XC4P cmp cmpb VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges

* blank = fast supply drop or rise
* A fast step only blanks REF_OK and restarts the second delay. VSEL stays on VTAP, because
* the core rides through an in-range step, and a trip to VPRE and back costs both delays.
XFA blankb fdrop VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ trips near 0.6 V, well before a VDD/2 inverter
XUA blankb frise VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XFA
XFL blankb pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA load
XBN blank blankb VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XBP blank blankb VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges

* enable = CORE_OK and supply good
* Everything below is held reset while enable is low, which returns VSEL to VPRE.
XEN1 okb CORE_OK en1 VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XEN2 en1 supply_ok VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XEP1 okb CORE_OK VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XEP2 okb supply_ok VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XENN enable okb VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XENP enable okb VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges

* first delay, runs while enabled and either the comparator or the latch are high
XE1N1 run1b enable e1n VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XE1N2 e1n cmp VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XE1N3 e1n latch VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XE1P1 run1b enable VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XE1P2 e1p cmp VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XE1P3 run1b latch e1p VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XD1I1 d1a pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four units in series, 1.25 nA
XD1I2 d1c pbias d1a VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series unit
XD1I3 d1d pbias d1c VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series unit
XD1I4 d1b pbias d1d VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series unit
XD1S delay1 run1b d1b VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XD1R delay1 run1b d1k VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XD1K d1k NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 nA unwind
XD1Z delay1 okb VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset while not enabled
XD1C delay1 VSS cap_cmim w=8.9u l=8.9u $ 117 fF, with the gates of XT3N and XT3P 135 fF, covers the core's settling after the kick
* The latch is this capacitor. The loop through the latch only steers nA
* currents, so no single time step can flip it. A plain cross-coupled latch
* here changed state in transient runs with nothing driving it.

* Threshold on the first delay, its output is the latch
* The delay ends where the capacitor reaches an NMOS threshold against a 5 nA load, not
* a fraction of VDD, so it is as long at 1.2 V as at 3.6 V. Once the latch rises XT1H
* pulls t1b down hard, which snaps the edge.
XT1N t1b delay1 VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ trips near 0.6 V
XT1L t1b pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA load
XT1H t1b latch t1h VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ snap
XT1E t1h enable VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ no snap in reset, which would hold the latch
XT1R t1b enable VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ held high in reset, also before the bias runs
XLN latch t1b VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XLP latch t1b VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XLIN latchb latch VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XLIP latchb latch VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges

* second delay, runs while the latch is set and no blank
XD2I1 d2a pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three units in series, 1.7 nA
XD2I2 d2c pbias d2a VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series unit
XD2I3 d2b pbias d2c VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series unit
XD2S delay2 latchb d2b VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XD2R delay2 latchb VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset while the latch is low
XD2B delay2 blank VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restart on a fast supply step
XD2C delay2 VSS cap_cmim w=8.4u l=8.4u $ 106 fF, three times the buffer's 1% settling

* Threshold on the second delay, as on the first
XT2N t2b delay2 VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ trips near 0.6 V
XT2L t2b pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA load
XT2H t2b done t2h VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ snap
XT2E t2h latch t2g VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ no snap in reset
XT2G t2g blankb VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ no snap while blanked
XT2R t2b latch VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ held high in reset
XT2B t2b blankb VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ done falls at once on a blank
XT2IN done t2b VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XT2IP done t2b VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges

* mux gates, cross-coupled so one switch opens before the other closes
XGPN1 gpre latch VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XGPN2 gpre gtap VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XGPP1 gp1 latch VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XGPP2 gpre gtap gp1 VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XGTN1 gtap latchb VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XGTN2 gtap gpre VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XGTP1 gt1 latchb VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XGTP2 gtap gpre gt1 VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges

* VTAP filter
* Above the bandgap loop's bandwidth the core's sources carry the supply's ripple into IOUT, and
* the ladder turns it into 15% of a fast supply step at VTAP. The buffer gets VTAP through a
* 2 kHz low pass instead. The bypass holds vfilt on VTAP through the power-up and opens once
* delay1 has run on past the latch to half the supply, after REF_OK has risen and VTAP has
* settled. A blank leaves it open, and only a reset closes it again.
XRT VTAP vfilt VSS rhigh w=0.5u l=6600u $ 18 MOhm as 25 drawn units of 264 um, with the ladder's 6.9 MOhm and XCT2 75 us
XCT2 vfilt VSS cap_cmim w=45u l=45u $ 3 pF
XNT VTAP t3b vfilt VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bypass
XT3N t3b delay1 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, delay1 moves slowly
XT3P t3b delay1 VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits crossbar current

* mux switches
* Near VDD = 1 V the buffer's tail starts and its input pair couples VSEL up towards VDD, while
* XMP has only VDD - VPRE of gate drive. XMPP, on while gtap is low, conducts more the higher
* VSEL rises and returns it to VPRE in microseconds. Without it VREF reached 778 mV on the
* 1 ms ramp at fast_hot.
XMP VPRE gpre VSEL VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VGS above 2.2 V when on, fA when off
XMPP VSEL gtap VPRE VSEL sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ own well on VSEL, so no supply edge reaches VSEL through it
XMT vfilt gtap VSEL VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMP

* supply monitor
* A quarter of VDD against VPRE. The pair is three units on VPRE against one, so the supply reads
* good above 4 (VPRE - n Vt ln 3), near 2.25 V, and the switched 0.35 unit adds hysteresis. The
* string's own substrate load makes it lag a slow ramp, so on a 1 ms ramp the monitor reads good
* from about 2.4 V and bad below about 1.95 V at tt. VPRE is the pre-reference's, so the
* threshold carries neither the die's untrimmed level nor the trim code, and VPRE still holds at
* 1.2 V, where VTAP and IOUT have collapsed. The core keeps VTAP within 1% down to about 1.5 V.
* The pair has its own well on stail, which keeps the supply edge off VPRE.
XRV1 VDD sv6 VSS rhigh w=0.5u l=4488u $ 12.2 MOhm, 8 units, 34 nA at 3.3 V
XRV2 sv6 sv5 VSS rhigh w=0.5u l=4488u $ unit
XRV3 sv5 sv4 VSS rhigh w=0.5u l=4488u $ unit
XRV4 sv4 sv3 VSS rhigh w=0.5u l=4488u $ unit
XRV5 sv3 sv2 VSS rhigh w=0.5u l=4488u $ unit
XRV6 sv2 vdiv VSS rhigh w=0.5u l=4488u $ unit
XRV7 vdiv sv1 VSS rhigh w=0.5u l=4488u $ unit
XRV8 sv1 VSS VSS rhigh w=0.5u l=4488u $ unit
XCV1 VDD vdiv cap_cmim w=16u l=16u $ 0.4 pF, with XCV2 and the resistors' own load near a quarter at once, so a dip reads low in microseconds
XCV2 vdiv VSS cap_cmim w=18u l=18u $ 0.5 pF, a little above a quarter with the resistors' load, so a power-up reads good at once
XST stail pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA tail
XSR sdiode vdiv stail stail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
XSI1 sout VPRE stail stail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units against one
XSI2 sout VPRE stail stail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XSI3 sout VPRE stail stail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XSD sdiode sdiode VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror unit
XSO sout sdiode VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XSD
XSH sout sdiode shyst VSS sg13_hv_nmos w=0.35u l=4u as=0.119p ad=0.119p ps=1.38u pd=1.38u $ 0.35 unit while the supply reads low
XSS shyst supply_bad VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
XS2N sstage sout VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second stage
XS2P sstage pbias VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 nA load
XS3N supply_ok sstage VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, sstage moves slowly
XS3P supply_ok sstage VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits crossbar current
XS4N supply_bad supply_ok VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic
XS4P supply_bad supply_ok VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic

* fast supply drop
* vmem holds the old supply through a fast edge. XFD and the diode XFG are a matched pair in
* one well on vmem, and XFD's gate follows VDD at once through XCG, so a fast drop adds
* directly to its VSG. XFD carries XFG's 10 nA against 20 nA of sinks and wins after about
* 20 mV (n Vt ln 2), early in a 150 mV drop in 1 us, before VREF has moved 0.5% at fast_hot.
* A rise turns XFD off, and a 1 ms ramp down to 0 V lags by about 12 mV.
XRM VDD vmem VSS rhigh w=0.5u l=1848u $ 5 MOhm as 7 drawn units of 264 um
XCM vmem VSS cap_cmim w=26u l=26u $ 1 pF, 5 us with XRM
XFG fref fref vmem vmem sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u $ W/L 8 for weak inversion, 2.3 mV pair sigma against XFD
XFB fref NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 nA
XRF fref fgate VSS rhigh w=0.5u l=1848u $ 5 MOhm as 7 drawn units of 264 um, about 4 us with XCG
XCG fgate VDD cap_cmim w=21u l=21u $ 0.66 pF, several times the gate and the resistor's substrate load
XFD fdrop fgate vmem vmem sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u $ matches XFG, shared drain keeps fdrop light
XFK1 fdrop NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 20 nA
XFK2 fdrop NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sink unit
XFR REF_OK fdrop VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ outweighs XOUP

* fast supply rise
* The mirror of the drop detector. XUG and XUD are a matched pair in one well on VDD, and XUD's
* gate lags VDD behind 5 MOhm and 0.66 pF, so a fast rise adds directly to its VSG and XUD wins
* against 30 nA of sinks after about 35 mV (n Vt ln 3). The 1 ms power-up ramp lags by about
* 15 mV and does not trip it. A drop turns XUD off.
XUG uref uref VDD VDD sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u $ W/L 8 for weak inversion, matches XUD
XUB uref NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 nA
XRU uref ugate VSS rhigh w=0.5u l=1848u $ 5 MOhm as 7 drawn units of 264 um, about 4 us with XCU
XCU ugate VSS cap_cmim w=21u l=21u $ 0.66 pF, several times the gate's coupling to its well on VDD
XUD frise ugate VDD VDD sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u $ matches XUG
XUK1 frise NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three units, 30 nA
XUK2 frise NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sink unit
XUK3 frise NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sink unit
XUR REF_OK frise VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ outweighs XOUP

* REF_OK = enable and latch and comparator and second delay done
XON1 okn enable on1 VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XON2 on1 latch on2 VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XON3 on2 cmp on3 VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XON4 on3 done VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XOP1 okn enable VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XOP2 okn latch VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XOP3 okn cmp VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XOP4 okn done VDD VDD sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, long for soft edges
XOUN REF_OK okn VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 100 fF in about 10 ns
XOUP REF_OK okn VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS width for the weaker PMOS

* Node loads
* The slow logic nodes carry 100 fF. With only device capacitance a threshold edge ran
* through the following inverter in a few nanoseconds, and the transient stopped with a
* time step too small at the core's npn.
XC1 t1b VSS cap_cmim w=8u l=8u $ 100 fF
XC2 t2b VSS cap_cmim w=8u l=8u $ 100 fF
XC3 sstage VSS cap_cmim w=3u l=3u $ 13.5 fF, the supply monitor must decide in microseconds
XC4 supply_ok VSS cap_cmim w=3u l=3u $ 13.5 fF
XC5 supply_bad VSS cap_cmim w=3u l=3u $ 13.5 fF
XC9 okb VSS cap_cmim w=3u l=3u $ 13.5 fF
XC10 blank VSS cap_cmim w=3u l=3u $ 13.5 fF
XC6 latch VSS cap_cmim w=8u l=8u $ 100 fF
XC7 done VSS cap_cmim w=8u l=8u $ 100 fF

.ends handover
