* window without tran check, a meas tran after only an operating point

* a divider from the supply
Vdd top 0 {vdd}
R1 top middle 1k
R2 middle 0 1k

.control
set num_threads=1
op
meas tran middle_top max v(middle) from=10n to=20n
let middle_v = v(middle)
echo "middle_v = $&middle_v"
.endc
.end
