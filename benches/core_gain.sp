* core_gain: open-loop gain of the TIA core with its loads

.include fixture.spice
.param vcmut=0.545 core_current=160u

* rail fed at the core current, element, feedback and next stage
V_supply    VDD   0      {vdd}
I_rail      VDD   VREG   {core_current}
C_rail      VREG  0      20p
V_cmut      VCMUT 0      dc {vcmut} ac 1
X_element   IN    VCMUT  cmut_element
R_feedback  OUT   IN     156k
X_stage     OUT   0      next_stage

Xcore       IN OUT VREG VDD 0  tia_core

.control
set num_threads=1

* rest levels
op
let in_rest = v(in)
let out_rest = v(out)
let vreg_rest = v(vreg)
echo "in_rest_v = $&in_rest"
echo "out_rest_v = $&out_rest"
echo "vreg_rest_v = $&vreg_rest"

* gain at 10 kHz
ac lin 1 10k 10k
let gain = mag(v(out) / v(in))
echo "a0 = $&gain"
.endc
.end
