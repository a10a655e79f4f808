handover_alone: handover block alone, the comparator's rising threshold on VTAP
.include ../../cells/handover.spice

Vsupply vdd 0 dc {vdd}

* NBIAS from a stand-in for the pre-reference
Ibias 0 nbias 10n
XNBIAS nbias nbias 0 0 sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Vpre vpre 0 dc 0.65
Vtap vtap 0 dc 0.3
Vcore core_ok 0 dc {vdd}

XDUT vdd 0 vpre vtap nbias core_ok vsel ref_ok handover

* The extracted netlist's operating point fails gmin and source stepping and falls back
* to a slow transient. A 1 TOhm shunt on every node, at most 4 pA against the block's
* nA currents, lets gmin stepping converge in a second.
.options rshunt=1e12

.control
save v(vdd) v(xdut.cmp)

* VTAP swept up from below the threshold, so the sweep stays on the rising branch
dc vtap 0.3 0.5 1m
meas dc vsupply find v(vdd) at=0.4
let half = vsupply / 2
meas dc thr_rise when v(xdut.cmp)=$&half rise=1
let threshold_mv = thr_rise * 1e3
echo "threshold_mv = $&threshold_mv"
.endc

.end
