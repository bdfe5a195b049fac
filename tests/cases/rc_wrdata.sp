rc low-pass driven by a pulse
* ngspice -b rc_wrdata.sp writes rc_wrdata.txt, read by tests/test_waveform.py
vin in 0 pulse(0 1 1n 100p 100p 4n 10n)
r1 in out 1k
c1 out 0 1p
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 16n
wrdata rc_wrdata.txt v(in) v(out)
.endc
.end
