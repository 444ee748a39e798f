* divider check, a resistive divider from the supply with a settable share

.param share=0.5

Vdd top 0 {vdd}
R1 top middle {1k*(1-share)}
R2 middle 0 {1k*share}

.control
set num_threads=1
op
let middle_v = v(middle)
echo "middle_v = $&middle_v"
.endc
.end
