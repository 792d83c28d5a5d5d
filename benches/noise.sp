* noise: input-referred noise at high gain

.include receive.inc

I_cmut      VCMUT IN     dc 0 ac 1

.control
set num_threads=1
noise v(out) I_cmut lin 53 1.3meg 3.9meg
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"

* OUT's noise as the self-test comparator sees it, for the bound of its
* decision margin. The comparator takes OUT at rest and again 192 ns later,
* which weighs the density by 4 sin^2(pi f 192 ns), and its preamplifier's
* outputs roll off at about 15 MHz (200 kOhm and an estimated 55 fF).
noise v(out) I_cmut dec 40 10k 200meg
setplot noise3
let weighted = onoise_spectrum * onoise_spectrum * 4 * sin(pi * frequency * 192.3e-9)^2
let swept = integ(weighted)
let cds_noise_mv = 1e3 * sqrt(real(swept[length(swept) - 1]))
let filtered = integ(weighted / (1 + (frequency / 15e6)^2))
let decision_noise_mv = 1e3 * sqrt(real(filtered[length(filtered) - 1]))
echo "cds_noise_mv = $&cds_noise_mv"
echo "decision_noise_mv = $&decision_noise_mv"
setplot noise4
let out_rms_mv = onoise_total * 1e3
echo "out_rms_mv = $&out_rms_mv"
.endc
.end
