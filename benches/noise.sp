Intaq phase noise at 1 MHz offset, a Leeson estimate from .noise

.param vtune=0.85
.param kick=3m
.param kick_i_at=1.0n
.param kick_q_at=1.1n
.include benches/surroundings.spice
.include spice/intaq.spice
.include benches/running_core.spice
* ngspice's .noise does not run with KLU
.option sparse

* Test current across the I tank, so that the input-referred noise of .noise
* is the equivalent noise current of the tank in A/rtHz.
itest in ip dc 0 ac 1

.control

* FREQUENCY AND AMPLITUDE, CODE 7
tran 5p 30n 15n 5p
let vdiff = v(ip) - v(in)
let first = -1
let last = -1
meas tran first when vdiff=0 rise=5
meas tran last when vdiff=0 rise=25
let peak_high = 0
let peak_low = 0
meas tran peak_high max vdiff from=20n to=30n
meas tran peak_low min vdiff from=20n to=30n
if first < 0 or last <= first or peak_high <= 0
  echo "noise: the core did not oscillate"
  quit 1
end
let carrier = 20 / (last - first)
let amplitude = (peak_high - peak_low) / 2
let stop = carrier * 1.001
set carrier_hz = $&carrier
set stop_hz = $&stop
set amplitude_v = $&amplitude

* TANK NOISE CURRENT AT THE CARRIER
noise v(ip,in) itest lin 2 $carrier_hz $stop_hz
setplot noise1
let density = inoise_spectrum[0]
let carrier = $carrier_hz
let amplitude = $amplitude_v

* LEESON ESTIMATE
* With the tank's loaded Q written as Rp over the inductor's reactance, the
* estimate S_i (w L)^2 / V0^2 (f0 / 2 df)^2 needs no Rp. This is a linear
* estimate: flicker up-conversion and the body resistors' noise reaching the
* frequency through the body are not in it.
let reactance = 2 * pi * carrier * 3n
let offset = 1e6
let ratio = density^2 * reactance^2 / amplitude^2 * (carrier / (2 * offset))^2
let pn_1mhz_dbc = 10 * log10(ratio)
let tank_noise_pa_rthz = density * 1e12
let frequency_ghz = carrier / 1e9
let amplitude_mv = amplitude * 1e3
echo "frequency_ghz = $&frequency_ghz"
echo "amplitude_mv = $&amplitude_mv"
echo "tank_noise_pa_rthz = $&tank_noise_pa_rthz"
echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
.endc
.end
