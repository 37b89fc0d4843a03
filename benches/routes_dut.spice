* ROUTES OF THE DRAWN TOP
* The top's own wiring, from its extraction, on the nets of xdut. The order follows benches/routes.spice.
.include benches/routes.spice
xroutes dac0 dac1 dac2 dac3 en_bias en_buf en_inj en_servo hold xdut.idac in iref xdut.nb xdut.nbuf out step
+ xdut.vdd_buf xdut.vdd_core xdut.vdd_servo xdut.vhi xdut.vlo xdut.vo xdut.vset vss nirs_routes
