* Written by layout/routes.py from the extracted top and leaves (make routes); do not edit by hand.
* The top's wiring on each net less its leaves' own, to ground, and the couplings between routes above
* 0.01 fF.
.subckt nirs_routes dac0 dac1 dac2 dac3 en_bias en_buf en_inj en_servo hold idac in iref nb nbuf out step vdd_buf vdd_core vdd_servo vhi vlo vo vset vss
croute_dac0 dac0 vss 0.4125f
croute_dac1 dac1 vss 0.2629f
croute_dac2 dac2 vss 0.2618f
croute_dac3 dac3 vss 0.8189f
croute_en_bias en_bias vss 4.0340f
croute_en_buf en_buf vss 8.3578f
croute_en_inj en_inj vss 1.1666f
croute_en_servo en_servo vss 4.3396f
croute_hold hold vss 4.3623f
croute_idac idac vss 13.8305f
croute_in in vss 33.1351f
croute_iref iref vss 2.0163f
croute_nb nb vss 10.6130f
croute_nbuf nbuf vss 8.5289f
croute_out out vss 1.8519f
croute_step step vss 1.5750f
croute_vdd_buf vdd_buf vss 22.2763f
croute_vdd_core vdd_core vss 59.3487f
croute_vdd_servo vdd_servo vss 17.9509f
croute_vhi vhi vss 16.5253f
croute_vlo vlo vss 6.7728f
croute_vo vo vss 10.5834f
croute_vset vset vss 3.4500f
ccouple_dac0_dac1 dac0 dac1 1.0917f
ccouple_dac0_en_inj dac0 en_inj 0.3639f
ccouple_dac1_dac2 dac1 dac2 1.0917f
ccouple_dac2_dac3 dac2 dac3 1.0917f
ccouple_en_bias_idac en_bias idac 0.0720f
ccouple_en_bias_iref en_bias iref 0.7902f
ccouple_en_bias_vdd_core en_bias vdd_core 0.3857f
ccouple_en_bias_vhi en_bias vhi 0.0710f
ccouple_en_bias_vlo en_bias vlo 0.0628f
ccouple_en_buf_nbuf en_buf nbuf 0.2350f
ccouple_en_buf_vdd_buf en_buf vdd_buf 0.2417f
ccouple_en_buf_vdd_servo en_buf vdd_servo 0.4066f
ccouple_en_inj_step en_inj step 0.0319f
ccouple_en_servo_hold en_servo hold 1.3599f
ccouple_en_servo_vdd_buf en_servo vdd_buf 0.2142f
ccouple_en_servo_vdd_core en_servo vdd_core 0.1838f
ccouple_en_servo_vdd_servo en_servo vdd_servo 0.2242f
ccouple_hold_vdd_buf hold vdd_buf 0.2142f
ccouple_hold_vdd_core hold vdd_core 0.2042f
ccouple_hold_vdd_servo hold vdd_servo 0.2242f
ccouple_idac_in idac in 0.3446f
ccouple_idac_iref idac iref 0.0720f
ccouple_idac_nb idac nb 0.2384f
ccouple_idac_nbuf idac nbuf 0.7863f
ccouple_idac_vlo idac vlo 14.1747f
ccouple_in_vhi in vhi 0.8678f
ccouple_in_vlo in vlo 0.6763f
ccouple_in_vo in vo 0.0256f
ccouple_iref_vhi iref vhi 0.0710f
ccouple_iref_vlo iref vlo 0.0628f
ccouple_nb_nbuf nb nbuf 10.0870f
ccouple_nb_vdd_core nb vdd_core 0.7369f
ccouple_nb_vhi nb vhi 0.1104f
ccouple_nb_vlo nb vlo 0.1077f
ccouple_nb_vset nb vset 0.1695f
ccouple_nbuf_vdd_buf nbuf vdd_buf 0.0382f
ccouple_nbuf_vhi nbuf vhi 0.2280f
ccouple_nbuf_vlo nbuf vlo 0.2494f
ccouple_nbuf_vo nbuf vo 0.3211f
ccouple_out_vdd_buf out vdd_buf 1.6083f
ccouple_vdd_buf_vo vdd_buf vo 0.0474f
ccouple_vdd_core_vdd_servo vdd_core vdd_servo 0.7321f
ccouple_vdd_core_vo vdd_core vo 0.2414f
ccouple_vdd_core_vset vdd_core vset 0.2389f
ccouple_vhi_vlo vhi vlo 17.7057f
ccouple_vo_vset vo vset 2.1405f
.ends
