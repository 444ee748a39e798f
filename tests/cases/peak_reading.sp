* peak reading check, a charge into poles of 100 ns and 25 ns, read as the charge bench reads it

.param qin=1e-15 window=600n
.csparam window={window}

* 1 fC gives 1 mV on C1, and G1 drives 1 uA times its share into R2 and C2
Iq 0 a pulse(0 {qin/1n} 20n 10p 10p 990p 1)
C1 a 0 1p
R1 a 0 100k
G1 0 b a 0 1m
C2 b 0 1p
R2 b 0 25k

.control
set num_threads=1
tran 0.2n 600n 0 2n
let vshaped = v(b)
meas tran out_peak max vshaped from=20n to=$&window
meas tran out_peak_sample max_at vshaped from=20n to=$&window
let slope = deriv(vshaped)
let slope_from = out_peak_sample - 3n
let slope_to = out_peak_sample + 3n
meas tran out_peak_at when slope=0 fall=1 from=$&slope_from to=$&slope_to
let peak_mv = out_peak*1e3
let peaking_ns = (out_peak_at - 20.505n)*1e9
echo "peak_mv = $&peak_mv"
echo "peaking_ns = $&peaking_ns"
.endc
.end
