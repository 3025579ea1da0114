.temp 16.85 ; 290 K
lseries rfin rfout 0.5n
rshunt rfout 0 100
rload rfout 0 50 noisy=0
