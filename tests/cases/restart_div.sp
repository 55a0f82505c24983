dhara-tile divider restart
vrestart restart_source 0 pwl(0 0.0 4.000000e-09 0.0 4.030000e-09 0.7 8.000000e-09 0.7 8.030000e-09 0.0)
rrestart restart_source restart 1k
.end
