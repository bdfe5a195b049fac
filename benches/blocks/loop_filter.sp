loop filter impedance
xf vctrl 0 loop_filter
iac 0 vctrl dc 0 ac 1
.control
ac dec 10 10k 1g
meas ac z1m find vm(vctrl) at=1meg
.endc
.end
