.temp 16.85 ; 290 K
rseries rfin rfout 30
rshunt rfout 0 100
rload rfout 0 50 noisy=0
