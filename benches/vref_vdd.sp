ASSRA VREF against VDD at midscale, slow supply ramps in the running state
.include ../cells/assra.spice

* The part powers up at the corner's supply and settles for 1 ms, then the supply moves
* to 2.97 V and holds there. It ramps to 3.63 V in 3 ms, holds for 0.5 ms, ramps back in
* 3 ms and holds again, so VDD is 2.97 V at 2 ms, 3.30 V at 3.5 and 7 ms and 3.63 V at
* 5.5 ms. At 220 V/s the ramps are close to quasi-static for a reference with 58 dB of
* rejection at 100 Hz. The two passes at 3.30 V differ by the dynamic error, and the
* slope is taken between the settled ends.
VSUP VSUPPLY 0 PWL(0 0 1u {vdd} 1m {vdd} 1.5m 2.97 2m 2.97 5m 3.63 5.5m 3.63 8.5m 2.97 9m 2.97)
RSUP VSUPPLY VDD 1

* midscale code, the high pin on the supply
RTRIM0 0 TRIM0 10k
RTRIM1 0 TRIM1 10k
RTRIM2 0 TRIM2 10k
RTRIM3 0 TRIM3 10k
RTRIM4 VSUPPLY TRIM4 10k

XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg

.tran 1u 9m 0 0.5u
.save v(VREF) v(REF_OK) v(VDD) v(XASSRA.CORE_OK) v(XASSRA.VSEL) v(XASSRA.VTAP)

.control
run
let ratio = v(REF_OK) / v(VDD)
let core = v(XASSRA.CORE_OK) / v(VDD)
let gap = abs(v(XASSRA.VSEL) - v(XASSRA.VTAP))
meas tran refok_low min ratio from=1m to=9m
meas tran coreok_low min core from=1m to=9m
meas tran gap_high max gap from=1m to=9m
set running = 1
if refok_low lt 0.5 or coreok_low lt 0.5 or gap_high gt 1m
  set running = 0
end

meas tran vref_297 find v(VREF) at=2m
meas tran vref_330_up find v(VREF) at=3.5m
meas tran vref_363 find v(VREF) at=5.5m
meas tran vref_330_down find v(VREF) at=7m
meas tran vref_297_end find v(VREF) at=9m
meas tran vdd_297 find v(VDD) at=2m
meas tran vdd_363 find v(VDD) at=5.5m
let vref_297_mv = vref_297 * 1000
let vref_330_mv = (vref_330_up + vref_330_down) * 500
let vref_363_mv = vref_363 * 1000
let slope_mv_per_v = 1000 * (vref_363 - vref_297) / (vdd_363 - vdd_297)
let hysteresis_uv = 1e6 * (vref_330_down - vref_330_up)
let return_uv = 1e6 * (vref_297_end - vref_297)
if $running = 0
  let slope_mv_per_v = 999
end
echo "state_ok = $running"
echo "vref_297_mv = $&vref_297_mv"
echo "vref_330_mv = $&vref_330_mv"
echo "vref_363_mv = $&vref_363_mv"
echo "slope_mv_per_v = $&slope_mv_per_v"
echo "hysteresis_uv = $&hysteresis_uv"
echo "return_uv = $&return_uv"
wrdata vref_vdd.txt v(VDD) v(VREF) v(REF_OK)
.endc
.end
