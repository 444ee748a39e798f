* garbled check, a deck that prints a figure it never computed

Vdd top 0 {vdd}
R1 top 0 1k

.control
set num_threads=1
op
echo "middle_v = $&nosuch"
.endc
.end
