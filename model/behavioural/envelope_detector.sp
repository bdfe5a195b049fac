.subckt envelope_detector tp tn env en ibias vcc vss
bpeak vss env i = 20m*max(0, abs(v(tp,tn))/2 - v(env,vss)) - 20u
chold env vss 0.2p
rbias ibias vss 12k
.ends envelope_detector
