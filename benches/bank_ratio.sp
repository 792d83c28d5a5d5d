* bank_ratio: DC resistance of both feedback bank settings

.param in_bottom=0.35 in_top=0.65 vstep=0.1

* The switch's on-resistance follows the IN level, so each setting is
* measured at both ends of the range that covers the channel's rest
* levels (0.49 to 0.60 V over the corners). OUT sits a step above IN.
V_supply    VDD     0     {vdd}
V_in_bottom IN_B    0     {in_bottom}
V_high_b    OUT_HB  0     {in_bottom + vstep}
V_low_b     OUT_LB  0     {in_bottom + vstep}
V_in_top    IN_T    0     {in_top}
V_high_t    OUT_HT  0     {in_top + vstep}
V_low_t     OUT_LT  0     {in_top + vstep}

Xhigh_b     IN_B OUT_HB VDD VDD VDD 0  feedback_bank
Xlow_b      IN_B OUT_LB 0   VDD VDD 0  feedback_bank
Xhigh_t     IN_T OUT_HT VDD VDD VDD 0  feedback_bank
Xlow_t      IN_T OUT_LT 0   VDD VDD 0  feedback_bank

.control
set num_threads=1
op

* IN at the bottom of the range
let r_high = (v(out_hb) - v(in_b)) / (-i(v_high_b)) / 1e3
let r_low = (v(out_lb) - v(in_b)) / (-i(v_low_b)) / 1e3
let ratio = r_high / r_low
echo "r_high_kohm = $&r_high"
echo "r_low_kohm = $&r_low"
echo "ratio = $&ratio"

* IN at the top of the range
let r_high = (v(out_ht) - v(in_t)) / (-i(v_high_t)) / 1e3
let r_low = (v(out_lt) - v(in_t)) / (-i(v_low_t)) / 1e3
let ratio = r_high / r_low
echo "r_high_kohm = $&r_high"
echo "r_low_kohm = $&r_low"
echo "ratio = $&ratio"
.endc
.end
