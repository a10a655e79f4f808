prereference_alone: pre-reference alone after a 1 us supply ramp, VPRE and the NBIAS unit current
.include ../../cells/prereference.spice

* Loads of the consumers
.subckt consumers VSS VPRE NBIAS ISENSE KICK CORE_OK NBDRAIN
XCV VPRE VSS cparasitic c=100f
XCN NBIAS VSS cparasitic c=100f
XL1 NBDRAIN NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2 NBDRAIN NBIAS VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCO CORE_OK VSS cparasitic c=50f
XCI ISENSE VSS cparasitic c=5f
XCK KICK VSS cparasitic c=5f
.ends

Vsupply sup 0 PWL(0 0 1u {vdd})
Rsupply sup vdd 1
Xdut vdd 0 vpre nbias kick isense core_ok prereference

* The core's PG line on KICK, and its sense current on ISENSE
Ckick kick 0 1.5p
Rkick kick vdd 100meg
Isense 0 isense 50n
Xload 0 vpre nbias isense kick core_ok nbdrain consumers
Vnbdrain nbdrain 0 1

.control
tran 0.2u 150u uic
meas tran vpre find v(vpre) at=150u
meas tran nbias find i(Vnbdrain) at=150u
let vpre_mv = 1000*vpre
let nbias_na = -1e9*nbias/2
echo "vpre_mv = $&vpre_mv"
echo "nbias_na = $&nbias_na"
.endc

.end
