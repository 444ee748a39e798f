* window unit check, a meas window written with a unit that the runner does not read

* a divider that follows a supply ramp
Vdd top 0 pwl(0 0 100n {vdd})
R1 top middle 1k
R2 middle 0 1k

.control
set num_threads=1
tran 1n 600n
meas tran middle_top max v(middle) from=10n to=500nsec
let middle_v = middle_top
echo "middle_v = $&middle_v"
.endc
.end
