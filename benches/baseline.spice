baltot baseline: TOTOUT settled at 0, 5, 10 and 20 nA of leakage
.param polarity=0 range=0 cdet=10p
.param current=0
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={current} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

.control
set filetype=binary
* ngspice's Newton and stepping methods do not converge on the enabled channel, so every
* operating point is a 30 us transient from zero, in which the channel powers up and settles.
optran 0 0 0 10n 30u 0
op
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = v(xdut.csaout)
let totin_v = v(xdut.totin)
let totout_v = v(xdut.totout)
write baseline_0n.raw v(xdut.totout) in_v amp_ua csaout_v totin_v totout_v
* one block a leakage, because ngspice does not expand a loop variable in a file name
alterparam current = 5n
* reset also clears the optran setting, so it is given again
reset
optran 0 0 0 10n 30u 0
op
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = v(xdut.csaout)
let totin_v = v(xdut.totin)
let totout_v = v(xdut.totout)
write baseline_5n.raw v(xdut.totout) in_v amp_ua csaout_v totin_v totout_v

alterparam current = 10n
reset
optran 0 0 0 10n 30u 0
op
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = v(xdut.csaout)
let totin_v = v(xdut.totin)
let totout_v = v(xdut.totout)
write baseline_10n.raw v(xdut.totout) in_v amp_ua csaout_v totin_v totout_v

alterparam current = 20n
reset
optran 0 0 0 10n 30u 0
op
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = v(xdut.csaout)
let totin_v = v(xdut.totin)
let totout_v = v(xdut.totout)
write baseline_20n.raw v(xdut.totout) in_v amp_ua csaout_v totin_v totout_v
.endc
.end
