step of an ideal gain-2 stage with a 10 ns output pole
Vsrc src 0 PWL(0 0.1 10n 0.1 11n 0.35 160n 0.35 161n 0.1)
Rsrc src inp 1k
E1 ideal 0 inp 0 2
R1 ideal out 10k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 310n 0 0.5n
wrdata step_rc.txt v(inp) v(out)
.endc
.end
