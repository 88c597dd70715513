RC step written by wrdata
vin in 0 pulse(0 0.7 10p 15p 15p 100p 250p)
r1 in out 1k
c1 out 0 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p 60p
wrdata waveform_rc.txt v(in) v(out) i(vin)
quit
.endc
.end
