* ss_cold_rlow t_obs_us=4
.temp -40
