* clugain dcoc_settle: settling of the offset loop from power-up, after a gain change and after DCOC

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

* 1 mV of input offset for the loop to remove, about 1.7 times the channel's own sigma
* the supply ramps for the power-up runs and stands for the others, which start from the operating point
.param ramp=1 va_start=0 hold_start=1
vdd vdd 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
vdd_ref vdd_ref 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
iref mirror 0 dc 10u
vsp src_p 0 dc 0.7005
vsn src_n 0 dc 0.6995

.param code_start=5 code_step=5 step_us=10 enable_us=0 dcoc_start=0
* Only the power-up runs hold the integrator's capacitor at a rail. The later runs drop the .ic,
* because it would also hold that node in their operating point.
.if (hold_start == 1)
.ic v(xdut.xch.xdcoc.va)={vdd * va_start}
.endif
vg2 gate2 0 pwl(0 {vdd * floor(code_start / 4)} {step_us * 1u} {vdd * floor(code_start / 4)} {step_us * 1u + 1n} {vdd * floor(code_step / 4)})
vg1 gate1 0 pwl(0 {vdd * (floor(code_start / 2) - 2 * floor(code_start / 4))} {step_us * 1u} {vdd * (floor(code_start / 2) - 2 * floor(code_start / 4))} {step_us * 1u + 1n} {vdd * (floor(code_step / 2) - 2 * floor(code_step / 4))})
vg0 gate0 0 pwl(0 {vdd * (code_start - 2 * floor(code_start / 2))} {step_us * 1u} {vdd * (code_start - 2 * floor(code_start / 2))} {step_us * 1u + 1n} {vdd * (code_step - 2 * floor(code_step / 2))})
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
.param dcoc=1
vdcoc loop_enable 0 pwl(0 {vdd * dcoc * dcoc_start} {enable_us * 1u} {vdd * dcoc * dcoc_start} {enable_us * 1u + 1n} {vdd * dcoc})

.control
set wr_singlescale
let tolerance = 1e-3

* power-up at code 5 with the integrator's capacitor at ground, then at VDD
tran 200n 1.5m 0 2u uic
let output = v(outp) - v(outn)
meas tran final_low avg output from=1.48m to=1.5m
let error = abs(output - final_low)
meas tran t_low when error=tolerance cross=last
let t_powerup_low_us = t_low * 1e6
print t_powerup_low_us

alterparam va_start=1
reset
tran 200n 1.5m 0 2u uic
let output = v(outp) - v(outn)
meas tran final_high avg output from=1.48m to=1.5m
let error = abs(output - final_high)
meas tran t_high when error=tolerance cross=last
let t_powerup_high_us = t_high * 1e6
print t_powerup_high_us

* gain code 0 to 5 at 300 us, from the operating point with DCOC high at code 0
alterparam hold_start=0
alterparam ramp=0
alterparam code_start=0
alterparam step_us=300
alterparam dcoc_start=1
reset
tran 200n 1.1m 0 2u
let output = v(outp) - v(outn)
meas tran before_max max output from=200u to=300u
meas tran before_min min output from=200u to=300u
meas tran final_gain avg output from=1.08m to=1.1m
let error = abs(output - final_gain)
meas tran peak_gain max error from=300u to=1.1m
meas tran t_gain when error=tolerance cross=last
let t_gain_us = t_gain * 1e6 - 300
let gain_step_mv = peak_gain * 1e3
let drift_before_gain_mv = (before_max - before_min) * 1e3
print t_gain_us gain_step_mv drift_before_gain_mv

* DCOC from 0 to 1 at 10 us, code 5, from the integrator parked at VCM
alterparam code_start=5
alterparam dcoc_start=0
alterparam enable_us=10
reset
tran 200n 800u 0 2u
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran before_enable avg output from=5u to=10u
meas tran final_enable avg output from=780u to=800u
meas tran common_before avg common from=5u to=10u
meas tran common_max max common from=10u to=800u
meas tran common_min min common from=10u to=800u
let error = abs(output - final_enable)
meas tran t_enable when error=tolerance cross=last
let t_enable_us = t_enable * 1e6 - 10
let offset_before_enable_mv = before_enable * 1e3
let enable_common_step_mv = max(abs(common_max - common_before), abs(common_min - common_before)) * 1e3
print t_enable_us offset_before_enable_mv enable_common_step_mv
.endc

.include probes.spice
.end
