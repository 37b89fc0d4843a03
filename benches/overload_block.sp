overload_block: the flag's thresholds from slow ramps of vo about vset, the clamp under 2 mA, and the leaf's capacitance on in and vo
.include spice/nirs_bias.spice

xbias vdd vss iref en nb nbuf idac vlo vhi nirs_bias
xovl vdd vss in vo vset nb en ovl nirs_overload

* SUPPLY AND BENCH CURRENT
vsupply vdd 0 dc {vdd}
vground vss 0 0
iref vdd iref dc 20u
rref_source vdd iref 10meg
ven en 0 {vdd}
cflag ovl 0 1p

* INPUT
* The source holds in at the core's level. The series resistor is raised to open it for the 2 mA runs.
vin in_source 0 dc 0.6 ac 0
rin in_source in 1
iforce 0 in dc 0

* SET POINT AND VO
* vo rides on vset, so the source's value is vo - vset itself. It ramps from -40 to +60 mV and back at
* 0.2 mV/us, slow against the input filters' 52 ns.
vvset vset 0 dc {vdd - 0.6}
vdelta vo vset dc 0 ac 1 pwl(0 -40m 500u 60m 1000u -40m)

.control
* THRESHOLDS
* The sweeps are a transient because ngspice runs the kit in its HSPICE mode, in which a downward .dc sweep
* retraces the upward one and shows no hysteresis. A flag that never crosses reads as the ramp's far end.
tran 0.2u 1000u
let half = v(vdd)[0] / 2
let delta_mv = 1000 * (v(vo) - v(vset))
let rising = time le 500e-6
let falling = time ge 500e-6
let high_rising = (v(ovl) gt half) * rising
let low_falling = (v(ovl) lt half) * falling
meas tran ovl_top find v(ovl) at=500e-6
if v(ovl)[0] > half
  let threshold_rise_mv = -40
else
  if vecmax(high_rising) < 1
    let threshold_rise_mv = 60
  else
    meas tran rise_mv find delta_mv when v(ovl)=half rise=1
    let threshold_rise_mv = rise_mv
  end
end
if ovl_top < half
  let threshold_fall_mv = 60
else
  if vecmax(low_falling) < 1
    let threshold_fall_mv = -40
  else
    meas tran fall_mv find delta_mv when v(ovl)=half fall=1 td=500e-6
    let threshold_fall_mv = fall_mv
  end
end
print threshold_rise_mv threshold_fall_mv

* CAPACITANCE AT 100 MHZ
op
let clamp_leak_ua = -1e6 * i(vin)
print clamp_leak_ua
alter vin ac = 1
alter vdelta ac = 0
ac lin 1 100e6 100e6
let cin_ff = 1e15 * imag(-i(vin)) / (2 * pi * 100e6)
print cin_ff
alter vin ac = 0
alter vdelta ac = 1
ac lin 1 100e6 100e6
let cvo_ff = 1e15 * imag(-i(vdelta)) / (2 * pi * 100e6)
print cvo_ff

* CLAMP UNDER 2 MA
alter rin = 1e12
alter iforce dc = 2e-3
op
let clamp_2ma_v = v(in)
print clamp_2ma_v
alter ven dc = 0
op
let clamp_off_2ma_v = v(in)
print clamp_off_2ma_v
.endc
.end
