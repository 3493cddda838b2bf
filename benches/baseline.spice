baltot baseline: TOTOUT settled at 0, 5, 10 and 20 nA of leakage
.param polarity=0 range=0 cdet=10p
.param current=0
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ns_polarity={polarity} ns_range={range}
.include benches/nodesets/channel.spice

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={current} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

.control
set filetype=binary
* Each operating point is Newton's, started from the nodesets of benches/nodesets, and it is the
* settled DC state, with the baseline holder's integrators balanced. Where Newton fails, ngspice
* falls back on a 30 us transient from zero, and signoff notes it.
optran 1 0 0 10n 30u 0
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
optran 1 0 0 10n 30u 0
op
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = v(xdut.csaout)
let totin_v = v(xdut.totin)
let totout_v = v(xdut.totout)
write baseline_5n.raw v(xdut.totout) in_v amp_ua csaout_v totin_v totout_v

alterparam current = 10n
reset
optran 1 0 0 10n 30u 0
op
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = v(xdut.csaout)
let totin_v = v(xdut.totin)
let totout_v = v(xdut.totout)
write baseline_10n.raw v(xdut.totout) in_v amp_ua csaout_v totin_v totout_v

alterparam current = 20n
reset
optran 1 0 0 10n 30u 0
op
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = v(xdut.csaout)
let totin_v = v(xdut.totin)
let totout_v = v(xdut.totout)
write baseline_20n.raw v(xdut.totout) in_v amp_ua csaout_v totin_v totout_v
.endc
.end
