* window rerun check, a meas after a rerun that is shorter than the first tran

.param share=0.5 wto=300n full=0
.csparam full={full}
.csparam wto={wto}

* a divider that follows a supply ramp
Vdd top 0 pwl(0 0 100n {vdd})
R1 top middle {1k*(1-share)}
R2 middle 0 {1k*share}

.control
set num_threads=1
tran 1n 600n

* rerun at a quarter share and half the length, as the benches rerun after alterparam
alterparam share=0.25
reset
if full > 0
  tran 1n 600n
else
  tran 1n 300n
end
meas tran middle_top max v(middle) from=10n to=$&wto
let middle_v = middle_top
echo "middle_v = $&middle_v"
.endc
.end
