* ff_hot_rhigh vdd=1.98
.temp 105
