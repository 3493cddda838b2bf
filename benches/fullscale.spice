baltot fullscale: a full-scale hit at tauc = 5 ns, and one at 25 ns 4 us later
.param polarity=0 range=0 cdet=10p leakage=20n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include benches/settle.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit1 in 0 hit charge={fullscale} tauc=5n t0={t_start} sign={sign}
Xhit2 in 0 hit charge={fullscale} tauc=25n t0={t_start + 4u} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

.save v(out)
.control
set filetype=binary
tran 0.5n 25u 0 5n
write fullscale_out.raw v(out)
.endc
.end
