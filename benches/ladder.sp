ASSRA VREF at all 32 trim codes, stepped in the running state
.include ../cells/assra.spice

* The part powers up at code 0, then a binary count on the pins steps through every code and
* VREF is read at the end of each step. The buffer takes VTAP through the handover's low pass,
* 75 us at tt and about 140 us at slow_cold with its high rhigh at 0 C, so each code dwells
* 800 us. With 500 us the code edges' kicks left up to 0.1 mV in the steps at slow_cold once the
* ladder was drawn, which trim_step read as a step of 3.26 mV. A 5 us step limit keeps the run
* near 4 minutes a corner. The code pins move in 5 us: with 100 ns edges and that limit the
* transient stopped with a time step too small at a Q8 unit at fast_hot, and with 1 us edges so
* did the planted swapped-LSB ladder at slow_cold once the array had 225 units.
.param settle=1m width=800u

VSUP VSUPPLY 0 PWL(0 0 1u {vdd})
RSUP VSUPPLY VDD 1

VT0 PIN0 0 PULSE(0 {vdd} {settle+width} 5u 5u {width-5u} {2*width})
VT1 PIN1 0 PULSE(0 {vdd} {settle+2*width} 5u 5u {2*width-5u} {4*width})
VT2 PIN2 0 PULSE(0 {vdd} {settle+4*width} 5u 5u {4*width-5u} {8*width})
VT3 PIN3 0 PULSE(0 {vdd} {settle+8*width} 5u 5u {8*width-5u} {16*width})
VT4 PIN4 0 PULSE(0 {vdd} {settle+16*width} 5u 5u {16*width-5u} {32*width})
RT0 PIN0 TRIM0 10k
RT1 PIN1 TRIM1 10k
RT2 PIN2 TRIM2 10k
RT3 PIN3 TRIM3 10k
RT4 PIN4 TRIM4 10k

XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg

.tran 1u {settle+32*width} 0 5u

.control
run
meas tran refok_low min v(REF_OK) from=1m to=26.599m
meas tran coreok_low min v(XASSRA.CORE_OK) from=1m to=26.599m
meas tran rail find v(VDD) at=26.599m
set running = 1
if refok_low lt rail / 2 or coreok_low lt rail / 2
  set running = 0
end
let table = vector(32)
let k = 0
while k lt 32
  let when = 1m + (k + 1) * 800u - 1u
  meas tran here find v(VREF) at=$&when
  meas tran gap find v(XASSRA.VSEL) at=$&when
  meas tran tap find v(XASSRA.VTAP) at=$&when
  let table[k] = here
  if abs(gap - tap) gt 1m
    set running = 0
  end
  let k = k + 1
end
let steps = table[1,31] - table[0,30]
let step_mv = vecmax(abs(steps)) * 1000
let range_pct = 100 * (table[31] - table[0]) / (table[31] + table[0])
let v0_mv = table[0] * 1000
let v16_mv = table[16] * 1000
let v31_mv = table[31] * 1000
if $running = 0
  let range_pct = 0
  let step_mv = 999
end
echo "state_ok = $running"
echo "v0_mv = $&v0_mv"
echo "v16_mv = $&v16_mv"
echo "v31_mv = $&v31_mv"
echo "range_pct = $&range_pct"
echo "step_mv = $&step_mv"

* the table by code, for the datasheet curve
set transient = $curplot
setplot new
let code = vector(32)
let vref = {$transient}.table
wrdata ladder.txt vref
.endc
.end
