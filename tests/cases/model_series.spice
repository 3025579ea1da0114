.temp 16.85 ; 290 K
rseries rfin rfout 20
rload rfout 0 50 noisy=0
