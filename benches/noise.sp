ASSRA output noise density at VREF from the running state
.include ../cells/assra.spice
* assra/bench.py adds the nodesets of every net from a settled power-up, so op
* starts at the running state; the state is checked before anything is measured.

* .noise refuses to run under KLU, which the configuration's options select for every
* deck, so this deck goes back to Sparse 1.3. The log names the solver of each analysis.
.options sparse

VSUP VSUPPLY 0 DC {vdd} AC 1
RSUP VSUPPLY VDD 1

VTRIM PINHI 0 {vdd}
RTRIM0 0 TRIM0 10k
RTRIM1 0 TRIM1 10k
RTRIM2 0 TRIM2 10k
RTRIM3 0 TRIM3 10k
RTRIM4 PINHI TRIM4 10k

XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg

.control
op
let state_ok = v(REF_OK) gt v(VDD) / 2 and v(XASSRA.CORE_OK) gt v(VDD) / 2 and abs(v(XASSRA.VSEL) - v(XASSRA.VTAP)) lt 1m
echo "state_ok = $&state_ok"
set running = $&state_ok

* density with every source's share at each point, for the sign check in assra/bench.py
set filetype=ascii
noise v(VREF) VSUP dec 10 10m 1meg 1
setplot noise1
wrdata noise_density.txt onoise_spectrum
write noise_sources.raw

* meas does not work on a noise plot, so the spot figures are read at grid points, and
* variables carry them past the next analysis. A grid without the point prints nothing.
let at_1hz = abs(frequency - 1) lt 1e-3
let at_1khz = abs(frequency / 1000 - 1) lt 1e-3
let noise_1hz_nv = vecmax(onoise_spectrum * at_1hz) * 1e9
let noise_1khz_nv = vecmax(onoise_spectrum * at_1khz) * 1e9
set spots = 0
if vecmax(at_1hz) = 1 and vecmax(at_1khz) = 1
  set spots = 1
end
set noise_1hz = $&noise_1hz_nv
set noise_1khz = $&noise_1khz_nv

* The 0.1 to 10 Hz figure is the rms that .noise itself integrates over that band.
noise v(VREF) VSUP dec 20 0.1 10
let vn_01_10hz_uv = onoise_total * 1e6
set vn_01_10hz = $&vn_01_10hz_uv

if $running = 0
  set noise_1hz = 0
  set noise_1khz = 0
  set vn_01_10hz = 0
end
if $spots = 1
  echo "noise_1hz_nv = $noise_1hz"
  echo "noise_1khz_nv = $noise_1khz"
end
echo "vn_01_10hz_uv = $vn_01_10hz"
.endc
.end
