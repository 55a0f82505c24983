dco spread at minimum capacitance

* SUPPLIES AND CODES
Vdco vdd_dco 0 {vdd}
Vdd vdd 0 {vdd}
Vcode code_src 0 0
Rcode code_src code 1k
Venable_n enable_n 0 0

Xdco ring_out code code code code code code code code code
+ code code code code code code code code code code
+ enable_n vdd_dco vdd 0 dco

* A ring has no stable operating point, so it starts from unequal node voltages.
.ic v(ring_out)=0 v(xdco.ring_1)={vdd} v(xdco.ring_2)=0

* The step is 1/(50 f) at the fast corner, about 13.3 GHz.
.control
tran 1.5p 6n uic
let swing = v(ring_out)-v(vdd)/2
meas tran t_start when swing=0 rise=6
meas tran t_stop when swing=0 rise=26
let f_cmin_ghz = 20/(t_stop-t_start)/1e9
let ts = t_start
let te = t_stop
meas tran i_ring avg i(Vdco) from=$&ts to=$&te
let power_mw = -i_ring*v(vdd)[0]*1000
print f_cmin_ghz power_mw
quit
.endc
.end
