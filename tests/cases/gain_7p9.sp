gain of 7.9 with a 2 mV input offset
Vin inp 0 0
E1 out 0 vol='7.9*(v(inp)+0.002)'
R1 out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vin 0.0375 0.15 0.0375
wrdata gain_7p9.txt v(inp) v(out)
.endc
.end
