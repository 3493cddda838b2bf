baltot noise: ENC estimate from .noise at TOTOUT and the linear peak response to 1 fC
.param polarity=0 range=0 cdet=10p leakage=20n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Iprobe 0 in DC 0 AC 1
Xdut in out vth vbl pol rng en vdd 0 baltot

* The peak comes from the AC transfer on a uniform grid (100 kHz steps to 2 GHz), which the post
* turns into the response to a 5 ns exponential pulse. It is the small-signal peak, as a 0.1 fC
* hit would give, without a transient that would need the channel settled first.
.control
* ngspice's Newton and stepping methods do not converge on the enabled channel, so every
* operating point is a 30 us transient from zero, in which the channel powers up and settles.
optran 0 0 0 20n 30u 0
op
let supply_ua = -i(vdd) * 1e6
print supply_ua > noise_supply.txt
let threshold = v(vth) - v(vbl)
print threshold > noise_threshold.txt
noise v(xdut.totout) Iprobe dec 20 100 10g 1
let in_v = @n.xdut.xcore.xcsa_core.xm1.nsg13_lv_nmos[vgs]
let m1_ua = @n.xdut.xcore.xcsa_core.xm1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcore.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcore.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xcore.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xcore.xtot.xmon.nsg13_lv_nmos[vds]
print in_v m1_ua csaout_v totin_v totout_v > noise_state.txt
setplot noise2
print all > noise_parts.txt
ac lin 20000 100k 2g
let in_v = @n.xdut.xcore.xcsa_core.xm1.nsg13_lv_nmos[vgs]
let m1_ua = @n.xdut.xcore.xcsa_core.xm1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcore.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcore.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xcore.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xcore.xtot.xmon.nsg13_lv_nmos[vds]
print in_v m1_ua csaout_v totin_v totout_v > noise_state_ac.txt
wrdata noise_ac.txt v(xdut.totout)
.endc
.end
