* ROUTES OF EACH CHANNEL'S DRAWN TOP
* The channels are whole nirs_tia cells, so each carries the single top's routes on its own nets.
.include benches/routes.spice
xroutes_a dac0_a dac1_a dac2_a dac3_a en_bias_a en_buf_a en_inj_a en_servo_a hold_a xdual.xa.idac in_a iref_a
+ xdual.xa.nb xdual.xa.nbuf out_a step_a xdual.xa.vdd_buf xdual.xa.vdd_core xdual.xa.vdd_servo
+ xdual.xa.vhi xdual.xa.vlo xdual.xa.vo xdual.xa.vset vss_a nirs_routes
xroutes_b dac0_b dac1_b dac2_b dac3_b en_bias_b en_buf_b en_inj_b en_servo_b hold_b xdual.xb.idac in_b iref_b
+ xdual.xb.nb xdual.xb.nbuf out_b step_b xdual.xb.vdd_buf xdual.xb.vdd_core xdual.xb.vdd_servo
+ xdual.xb.vhi xdual.xb.vlo xdual.xb.vo xdual.xb.vset vss_b nirs_routes
