baltot noise: ENC estimate from .noise at TOTOUT and the linear peak response to 1 fC
.param polarity=0 range=0 cdet=10p leakage=20n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply current sense, about 1 Ohm
VDD vdd_src 0 {vdd}
Xsense vdd_src vdd 0 rppd w=200u l=0.5u b=0
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Iprobe 0 in DC 0 AC 1
Xdut in out vth vbl pol rng en vdd 0 baltot

* The peak comes from the AC transfer on a uniform grid (250 kHz steps to 250 MHz), which the post
* turns into the response to a 5 ns exponential pulse. Against a grid to 1 GHz the peak moved by at
* most 0.09% in the 24 settings at 10 pF of a sign-off run, with a quarter of the points. It is the
* small-signal peak, as a 0.1 fC hit would give, without a transient that would need the channel
* settled first.
.control
set filetype=binary
* ngspice's Newton and stepping methods do not converge on the enabled channel, so every
* operating point is a 30 us transient from zero, in which the channel powers up and settles.
* Its step is 5 ns, because with 10 ns the ss_cold POL 1 fine run stopped in that transient, and
* with 20 ns two of the tt runs did, one of them where TOTOUT rises through VTH at 7.3 us.
optran 0 0 0 5n 30u 0
* No op runs ahead of the noise run, and reset clears the state before the AC run, because an
* operating point started from the state of an earlier one stalled where a fresh one did not.
* The optran setting is given again after the reset, because without it the AC run's operating
* point came from ngspice's default stepping and landed with TOTOUT at VSS (tt, POL 1, fine).
let threshold = @vvth[dc] - @vvbl[dc]
print threshold > noise_threshold.txt
noise v(xdut.totout) Iprobe dec 20 100 10g 1
write noise_spectrum.raw noise1.onoise_spectrum
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcore.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcore.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xcore.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xcore.xtot.xmon.nsg13_lv_nmos[vds]
let supply_ua = abs(@n.xsense.nr1[ibody]) * 1e6
print in_v amp_ua csaout_v totin_v totout_v supply_ua > noise_state.txt
setplot noise2
write noise_parts.raw all
reset
optran 0 0 0 5n 30u 0
ac lin 1000 250k 250meg
let in_v = @n.xdut.xcore.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcore.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcore.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcore.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xcore.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xcore.xtot.xmon.nsg13_lv_nmos[vds]
let supply_ua = abs(@n.xsense.nr1[ibody]) * 1e6
print in_v amp_ua csaout_v totin_v totout_v supply_ua > noise_state_ac.txt
write noise_ac.raw v(xdut.totout)
.endc
.end
