baltot csa_loop: CSA loop gain at the CSAOUT break
.param polarity=0 range=0 cdet=10p leakage=20n
.param vac=1 iac=0
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ns_polarity={polarity} ns_range={range}
.include benches/nodesets/core.spice

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xdut in out vth vbl pol rng en csaa csaout totout totin totin totin vdd 0 baltot_core

* probe: driver side csaa, load side csaout
Vprobe csaout csaa DC 0 AC {vac}
Iprobe 0 csaa DC 0 AC {iac}

.control
set filetype=binary
* Each operating point is Newton's, started from the nodesets of benches/nodesets, and it is the
* settled DC state, with the baseline holder's integrators balanced. Where Newton fails, ngspice
* falls back on a 30 us transient from zero, and signoff notes it.
optran 1 0 0 10n 30u 0
ac dec 20 10 10g
let in_v = @n.xdut.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xtot.xmon.nsg13_lv_nmos[vds]
print in_v amp_ua csaout_v totin_v totout_v > csa_loop_state1.txt
write csa_voltage.raw v(csaa) v(csaout)
alterparam vac = 0
alterparam iac = 1
* reset also clears the optran setting, so it is given again
reset
optran 1 0 0 10n 30u 0
ac dec 20 10 10g
let in_v = @n.xdut.xcsa_feedback.xstbsw.nsg13_lv_nmos[vsb]
let amp_ua = @n.xdut.xcsa_amp.xmc1.nsg13_lv_nmos[ids] * 1e6
let csaout_v = @n.xdut.xcsa_feedback.xpaira.nsg13_lv_nmos[vgs] + @n.xdut.xcsa_feedback.xtaila.nsg13_lv_nmos[vds]
let totin_v = @n.xdut.xtot.xks0.nsg13_lv_nmos[vds]
let totout_v = @n.xdut.xtot.xmon.nsg13_lv_nmos[vds]
print in_v amp_ua csaout_v totin_v totout_v > csa_loop_state2.txt
write csa_current.raw i(vprobe)
.endc
.end
