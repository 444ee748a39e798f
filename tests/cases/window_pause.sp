* window pause check, a meas after a tran that a stop pauses and a resume may carry on

.param wto=600n resumed=1 kept=0
.csparam wto={wto}
.csparam resumed={resumed}
.csparam kept={kept}

* a divider that follows a supply ramp
Vdd top 0 pwl(0 0 100n {vdd})
R1 top middle 1k
R2 middle 0 1k

.control
set num_threads=1
stop when time > 300n
tran 1n 600n

* resume, with the stop deleted or kept so that it pauses the tran again
if kept = 0
  delete all
end
if resumed > 0
  resume
end
meas tran middle_top max v(middle) from=10n to=$&wto
let middle_v = middle_top
echo "middle_v = $&middle_v"
.endc
.end
