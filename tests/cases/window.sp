* window check, a meas tran whose window and run length are set by parameters

.param tstop=600n wfrom=10n wto=600n
.csparam tstop={tstop}
.csparam wfrom={wfrom}
.csparam wto={wto}

* a divider that follows a supply ramp
Vdd top 0 pwl(0 0 100n {vdd})
R1 top middle 1k
R2 middle 0 1k

.control
set num_threads=1
tran 1n $&tstop
meas tran middle_top max v(middle) from=$&wfrom to=$&wto
let middle_v = middle_top
echo "middle_v = $&middle_v"
.endc
.end
