* startup: VREG settling from a supply ramp and from RX_EN

* supply ramp in 1 us with RX_EN high, then RX_EN low at 30 us and high at 40 us
.include receive.inc
.param supply_start=0 rx_off_time=30u rx_on_time=40u

I_cmut      VCMUT IN     dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 70u 0 20n uic
let vreg = v(xdut.vreg)
let replica = v(xdut.xregulator.replica)
wrdata startup.txt vreg replica
.endc
.end
