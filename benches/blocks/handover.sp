handover block testbench
.include ../../cells/handover.spice

* supply
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1

* NBIAS from a stand-in for the pre-reference
Ibias 0 nbias 10n
XNBIAS nbias nbias 0 0 sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VPRE
Vpre pre_source 0 0.65
Rpre pre_source vpre 1meg
XCpre vpre 0 cparasitic c=100f

* VTAP: rise, step to 0.3 V at 800 us, then a slow sweep up and down
Vtap tap_source 0 pwl(0 0 25u 0 125u 0.595 800u 0.595 801u 0.3 850u 0.3 2.85m 0.5 4.85m 0.3)
Rtap tap_source vtap 1meg
XCtap vtap 0 cparasitic c=50f

* CORE_OK: high 20 us after power-up, low for 10 us from 480 us
Vcore core_ok 0 pwl(0 0 20u 0 21u {vdd} 480u {vdd} 481u 0 490u 0 491u {vdd})

XDUT vdd 0 vpre vtap nbias core_ok vsel ref_ok handover

* buffer input gate and REF_OK load
XCvsel vsel 0 cparasitic c=50f
XCref ref_ok 0 cparasitic c=100f

* wire load on every port net
XWvdd vdd 0 cparasitic c=5f
XWpre vpre 0 cparasitic c=5f
XWtap vtap 0 cparasitic c=5f
XWnbias nbias 0 cparasitic c=5f
XWcore core_ok 0 cparasitic c=5f
XWvsel vsel 0 cparasitic c=5f
XWref ref_ok 0 cparasitic c=5f

* The default tolerances (1 pA, 10 fC) let a 10 fF node carrying nA move by a
* volt unchecked, and such runs stop at logic edges with a time step too small.
.options abstol=1e-15 chgtol=1e-16

.control
save v(vdd) v(vtap) v(vsel) v(ref_ok) i(Vsupply) v(xdut.cmp) v(xdut.latch) v(xdut.delay1) v(xdut.delay2) v(xdut.supply_ok)
tran 0.1u 4.9m 0 2u

meas tran vsupply find v(vdd) at=400u
let half = vsupply / 2

* threshold sweep from 850 us
meas tran t_rise when v(xdut.cmp)=$&half rise=last from=850u to=2.85m
meas tran t_fall when v(xdut.cmp)=$&half fall=last from=2.85m
meas tran thr_rise_v find v(vtap) at=$&t_rise
meas tran thr_fall_v find v(vtap) at=$&t_fall
let hysteresis_mv = (thr_rise_v - thr_fall_v) * 1e3
echo "hysteresis_mv = $&hysteresis_mv"

* normal power-up, VSEL moving is VSEL halfway from VPRE to VTAP
* The first delay starts once VTAP is above the threshold and the supply monitor reads good.
meas tran t_cross when v(vtap)=$&thr_rise_v rise=1
meas tran t_supply when v(xdut.supply_ok)=$&half rise=last to=470u
let t_start = t_cross
if t_supply gt t_cross
  let t_start = t_supply
end
meas tran t_vsel when v(vsel)=0.6225 fall=1
meas tran t_ready when v(ref_ok)=$&half rise=last to=470u
let delay1_us = (t_vsel - t_start) * 1e6
let delay2_us = (t_ready - t_vsel) * 1e6
let early_end = t_ready - 1u
meas tran early_max max v(ref_ok) from=0 to=$&early_end
let refok_early = early_max gt 0.1 * vsupply
echo "delay1_us = $&delay1_us"
echo "delay2_us = $&delay2_us"
echo "refok_early = $&refok_early"

* steady state after REF_OK
meas tran idd avg i(Vsupply) from=440u to=470u
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
meas tran vsel_after find v(vsel) at=470u
meas tran vtap_after find v(vtap) at=470u
let vsel_error_mv = (vsel_after - vtap_after) * 1e3
echo "vsel_error_mv = $&vsel_error_mv"

* CORE_OK low from 480 to 491 us, then both delays must run again
meas tran ref_max max v(ref_ok) from=485u to=490u
meas tran latch_max max v(xdut.latch) from=485u to=490u
meas tran delay1_max max v(xdut.delay1) from=485u to=490u
meas tran delay2_max max v(xdut.delay2) from=485u to=490u
meas tran t_vsel2 when v(vsel)=0.6225 fall=1 from=491u
meas tran t_ready2 when v(ref_ok)=$&half rise=last to=790u
let restart1_us = (t_vsel2 - 491u) * 1e6
let restart2_us = (t_ready2 - t_vsel2) * 1e6
let low_during = (ref_max lt 0.1 * vsupply) and (latch_max lt 0.1 * vsupply)
let emptied = (delay1_max lt 0.2) and (delay2_max lt 0.2)
let restarted = (restart1_us gt 0.8 * delay1_us) and (restart2_us gt 0.8 * delay2_us)
let reset_ok = low_during and emptied and restarted
echo "reset_ok = $&reset_ok"

* VTAP stepped to 0.3 V at 800 us
meas tran ref_before find v(ref_ok) at=799u
meas tran ref_after find v(ref_ok) at=810u
let refok_drop = (ref_before gt 0.9 * vsupply) and (ref_after lt 0.1 * vsupply)
echo "refok_drop = $&refok_drop"
.endc

.end
