baltot matching: a 4 fC hit in the fine range, one mismatch sample a run
.param polarity=0 range=1 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ns_polarity={polarity} ns_range={range}
.include benches/nodesets/channel.spice

* The hit comes 0.5 us after the settled DC state (see the control section).
.param t_start=0.5u

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit in 0 hit charge=4f tauc={tauc} t0={t_start} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

.save v(out)
.control
set filetype=binary
* The transient starts from Newton's operating point, the settled DC state of the enabled channel,
* started from the nodesets of benches/nodesets; where Newton fails, ngspice falls back on a 30 us
* transient power-up from zero, and signoff notes it.
optran 1 0 0 10n 30u 0
tran 0.5n 1.1u 0 5n
write matching_out.raw v(out)
.endc
.end
