noise: input-referred noise current of nirs_tia, rms over 1 to 200 MHz
.include spice/nirs_tia.spice
.include benches/fixture.spice
.param supply_start=1 supply_ramp=1n

xdut vdd vss in out iref en_bias en_servo hold en_buf en_inj dac3 dac2 dac1 dac0 step nirs_tia
.include benches/routes_dut.spice

.include benches/normal_mode.spice

* PHOTOCURRENT
iambient bench in dc {iamb}
isignal bench in dc 0 ac 1

.control
op
* The last argument asks for the per-device summary, which fills noise2 with each device's integrated part.
noise v(out) isignal lin 400 1e6 200e6 400
setplot noise2
let in_rms_pa = 1e12 * inoise_total / sqrt(199e6)
print in_rms_pa

* PER-DEVICE SUMMARY
print all > noise_contributions.txt

* SPECTRUM
* With the summary argument noise1 keeps a single point, so the spectrum comes from a second run without it.
noise v(out) isignal lin 400 1e6 200e6
setplot noise3
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
