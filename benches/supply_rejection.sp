* supply_rejection: VDD ripple to OUT in receive at both gains

.include receive.inc

I_cmut      VCMUT IN     dc 0

.control
set num_threads=1
alter @V_supply[acmag] = 1

* high gain
ac lin 27 1.3meg 3.9meg
meas ac out_high_db max vdb(out)
meas ac vreg_high_db max vdb(xdut.vreg_core)
set out_high_value = "$&out_high_db"
set vreg_high_value = "$&vreg_high_db"

* low gain
alter V_gain dc = 0
ac lin 27 1.3meg 3.9meg
meas ac out_low_db max vdb(out)
let worst = ($out_high_value gt out_low_db) * $out_high_value + ($out_high_value le out_low_db) * out_low_db

echo "vdd_to_out_high_db = $out_high_value"
echo "vdd_to_vreg_high_db = $vreg_high_value"
echo "vdd_to_out_low_db = $&out_low_db"
echo "vdd_to_out_db = $&worst"
.endc
.end
