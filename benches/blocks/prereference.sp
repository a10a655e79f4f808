prereference block testbench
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

* Case C runs in the first transient only (on = 1). The core's own start-up, with this
* block and its real neighbours, is the core block bench. The ISENSE triangle of case D
* takes 100 ms each way, slow enough that the detector's delay moves the thresholds by
* about 10 mV.
.param on=1 sweep=100m

* C: 1 us ramp, ISENSE driven hard from time 0
VSC supc 0 PWL(0 0 1u {vdd*on})
RSC supc vddc 1
VIC vddc blkc 0
XC blkc 0 vprec nbiasc kickc isensec core_okc prereference
IIC 0 isensec 50n
CKC kickc 0 1.5p
RKC kickc vddc 100meg
XLC 0 vprec nbiasc isensec kickc core_okc nbdc consumers
VNC nbdc 0 1

* D: 1 us ramp, KICK swept from 0.3 V to VDD, then a slow ISENSE triangle with KICK at 2 V
VSD supd 0 PWL(0 0 1u {vdd})
RSD supd vddd 1
VID vddd blkd 0
XD blkd 0 vpred nbiasd kickd isensed core_okd prereference
VKD kickd 0 PWL(0 2 100u 2 110u 0.3 610u {vdd} 620u 2)
IID 0 isensed PWL(0 0 700u 0 {700u + sweep} 40n {700u + 2*sweep} 0)
XLD 0 vpred nbiasd isensed kickd core_okd nbdd consumers
VND nbdd 0 1

.save v(vddc) v(core_okc) v(core_okd) v(isensed) v(vpred) v(vddd)
.save i(VIC) i(VID) i(VKD) i(VNC) i(VND) @n.xc.xps.nsg13_hv_pmos[ids]

.control
tran 1u 3m uic
let last = length(time) - 1

* Reference running: the NBIAS load current stays within 10% of its final value
let vddv = v(vddc)[last]
let nbc = -i(VNC)/2
let trun_c = vecmax(time*(abs(nbc - nbc[last]) gt 0.1*nbc[last]))
let t0_fast = 1u*2.97/vddv
let run_fast = 1e6*(trun_c - t0_fast)
let run_fast_us = run_fast*(run_fast gt 0) + 0
echo "run_fast_us = $&run_fast_us"

* Injector current at the end of the power-up
let startup_na = 1e9*abs(@n.xc.xps.nsg13_hv_pmos[ids][last])
echo "startup_na = $&startup_na"

* CORE_OK with ISENSE driven from time 0: high only once the reference runs
let high_c = (v(core_okc) gt 0.5*v(vddc)) and (v(core_okc) gt 0.4)
let coreok_early = vecmax(high_c*(time lt trun_c))
let tok_c = vecmin(time + 1*(not high_c))
let coreok_hard_us = 1e6*(tok_c - t0_fast)
let run_hard_us = 1e6*(trun_c - t0_fast)
echo "coreok_early = $&coreok_early"
echo "run_hard_us = $&run_hard_us"
echo "coreok_hard_us = $&coreok_hard_us"

* CORE_OK low, ISENSE at 0 and KICK at 2 V
meas tran vpre find v(vpred) at=90u
meas tran nbias find i(VND) at=90u
meas tran kick find i(VKD) at=90u
meas tran idd_low find i(VID) at=90u
let nbias_na = -1e9*nbias/2
let kick_na = -1e9*kick
let idd_low_na = 1e9*idd_low
echo "nbias_na = $&nbias_na"
echo "kick_na = $&kick_na"
echo "idd_low_na = $&idd_low_na"

* Kick over KICK from 0.3 V to VDD
meas tran kick_lo max i(VKD) from=115u to=605u
meas tran kick_hi min i(VKD) from=115u to=605u
let kick_min_na = -1e9*kick_lo
let kick_max_na = -1e9*kick_hi
echo "kick_min_na = $&kick_min_na"
echo "kick_max_na = $&kick_max_na"

* Threshold sweep of case D alone: 0 to 40 nA in 100 ms and back
alterparam on=0
reset
tran 20u 200.8m 0 20u uic
let vddv = v(vddd)[length(time) - 1]
let win_up = (time gt 700u) and (time lt 100.7m)
let win_down = (time gt 100.7m) and (time lt 200.7m)
let t_rise = vecmin(time + 1*((v(core_okd) lt 0.5*vddv) or not win_up))
let t_fall = vecmin(time + 1*((v(core_okd) gt 0.5*vddv) or not win_down))
meas tran thr_rise_v find v(isensed) at=$&t_rise
meas tran thr_fall_v find v(isensed) at=$&t_fall
let hysteresis_mv = 1000*(thr_rise_v - thr_fall_v)
echo "hysteresis_mv = $&hysteresis_mv"

* Supply and kick with CORE_OK high, at the top of the triangle
meas tran idd avg i(VID) from=100.5m to=100.7m
meas tran kick_off avg i(VKD) from=100.5m to=100.7m
meas tran coreok_top min v(core_okd) from=100.5m to=100.7m
let idd_na = 1e9*idd
let kick_off_na = -1e9*kick_off
echo "idd_na = $&idd_na"
echo "kick_off_na = $&kick_off_na"

* The same at both ends of the temperature range
foreach celsius 0 70
  option temp=$celsius
  tran 20u 200.8m 0 20u uic
  let vddv = v(vddd)[length(time) - 1]
  let win_up = (time gt 700u) and (time lt 100.7m)
  let win_down = (time gt 100.7m) and (time lt 200.7m)
  let t_rise = vecmin(time + 1*((v(core_okd) lt 0.5*vddv) or not win_up))
  let t_fall = vecmin(time + 1*((v(core_okd) gt 0.5*vddv) or not win_down))
  meas tran thr_rise_{$celsius}c_v find v(isensed) at=$&t_rise
  meas tran thr_fall_{$celsius}c_v find v(isensed) at=$&t_fall
  meas tran vpre_{$celsius}c_v find v(vpred) at=90u
  meas tran nbias_{$celsius}c find i(VND) at=90u
  meas tran kick_{$celsius}c find i(VKD) at=90u
  let nbias_na = -5e8*nbias_{$celsius}c
  let kick_na = -1e9*kick_{$celsius}c
  echo "nbias_{$celsius}c_na = $&nbias_na"
  echo "kick_{$celsius}c_na = $&kick_na"
end
.endc
.end
