* receive.sp: ac, rest level and noise of the channel for the model fit

.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@
.include @FIXTURE@

I_cmut      VCMUT IN     dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain
op
wrdata rest_high.txt v(out) v(in)
ac dec 100 100k 20meg
wrdata ac_high.txt v(out)
* one point exactly at 2.6 MHz
ac lin 3 2.5meg 2.7meg
wrdata point_high.txt v(out)

* noise at high gain, density over the sweep and total over the band
* (noise leaves its totals plot current, and the density is one plot back)
noise v(out) I_cmut dec 50 100k 20meg
setplot previous
wrdata noise_density.txt inoise_spectrum
noise v(out) I_cmut lin 53 1.3meg 3.9meg
wrdata noise_total.txt inoise_total

* low gain
alter V_gain dc = 0
ac dec 100 100k 20meg
wrdata ac_low.txt v(out)
ac lin 3 2.5meg 2.7meg
wrdata point_low.txt v(out)
.endc
.end
