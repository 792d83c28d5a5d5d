* thd: distortion at low gain, 30 uApp at 2.6 MHz

.include receive.inc
.param gain_level=0 amplitude=15u

I_cmut      VCMUT IN     dc 0 sin(0 {amplitude} 2.6meg)

* headroom probes
* The extracted core's devices are renumbered, so V_DSAT is read from a copy
* of one core finger driven from the core's nets. The copy must keep the
* finger's model, W and L.
E_probe_in   PROBE_IN   0  xdut.in_core    0  1
E_probe_out  PROBE_OUT  0  xdut.out_core   0  1
E_probe_vreg PROBE_VREG 0  xdut.vreg_core  0  1
E_probe_vnw  PROBE_VNW  0  xdut.vnw        0  1
X_probe_n    PROBE_OUT PROBE_IN 0          0         sky130_fd_pr__nfet_01v8_lvt W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X_probe_p    PROBE_OUT PROBE_IN PROBE_VREG PROBE_VNW sky130_fd_pr__pfet_01v8_lvt W=20 L=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.out_core) v(xdut.vreg_core)
+    @m.x_probe_n.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x_probe_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 1n 4.615u 0 1n
wrdata thd.txt v(out)

* least headroom over the last eight periods
let nfet_margin = v(xdut.out_core) - @m.x_probe_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* The pfet's V_DSAT is taken as a magnitude, since its sign follows the
* model's convention for p devices.
let pfet_margin = v(xdut.vreg_core) - v(xdut.out_core) - abs(@m.x_probe_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran nfet_headroom_v min nfet_margin from=1.538u to=4.615u
meas tran pfet_headroom_v min pfet_margin from=1.538u to=4.615u
.endc
.end
