ambient: output shift and 100 MHz phase change from 0 to 50 uA of ambient, then the Off mode
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

.include benches/normal_mode.spice

* PHOTOCURRENT
iambient bench in dc 0
isignal bench in dc 0 ac 1

* RESISTOR CALIBRATION FOR THE STANDING CURRENT
* A copy of the servo sink's degeneration at about its own drop turns that drop into a current.
* Its geometry must follow xsink_res in nirs_servo.
xcal_sink cal_sink 0 0 sky130_fd_pr__res_high_po_0p69 l=4.67
vcal_sink cal_sink 0 0.15

.control
op
set out_dark = "$&v(out)"
let standing_ua = -1e6 * v(xdut.xservo.degen) * i(vcal_sink) / 0.15
echo "standing_ua = $&standing_ua"
ac lin 1 100e6 100e6
let phase_dark = 180 / pi * cph(v(out))
set phase_dark = "$&phase_dark"

alter iambient dc = 50e-6
op
let shift_mv = 1000 * abs(v(out) - $out_dark)
echo "shift_mv = $&shift_mv"
ac lin 1 100e6 100e6
let dphase_deg = abs(180 / pi * cph(v(out)) - $phase_dark)
echo "dphase_deg = $&dphase_deg"

* Off mode under light, every enable low (the level sources sit in xmode, benches/pins.spice)
alter v.xmode.ven_bias dc = 0
alter v.xmode.ven_servo dc = 0
alter v.xmode.ven_buf dc = 0
op
let off_in_mv = 1000 * v(in)
let off_supply_ua = -1e6 * i(vsupply)
echo "off_in_mv = $&off_in_mv"
echo "off_supply_ua = $&off_supply_ua"
.endc
.end
