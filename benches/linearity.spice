baltot linearity: ten charges from 10% to 100% of full scale, 4 us apart in one transient
.param polarity=0 range=0 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include benches/settle.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

* The hits rise in charge, so that each one follows a smaller one; 4 us leaves the pole-zero
* tail of the one before at under 0.1% of its charge.
Xhit1 in 0 hit charge={0.1*fullscale} tauc={tauc} t0={t_start} sign={sign}
Xhit2 in 0 hit charge={0.2*fullscale} tauc={tauc} t0={t_start + 4u} sign={sign}
Xhit3 in 0 hit charge={0.3*fullscale} tauc={tauc} t0={t_start + 8u} sign={sign}
Xhit4 in 0 hit charge={0.4*fullscale} tauc={tauc} t0={t_start + 12u} sign={sign}
Xhit5 in 0 hit charge={0.5*fullscale} tauc={tauc} t0={t_start + 16u} sign={sign}
Xhit6 in 0 hit charge={0.6*fullscale} tauc={tauc} t0={t_start + 20u} sign={sign}
Xhit7 in 0 hit charge={0.7*fullscale} tauc={tauc} t0={t_start + 24u} sign={sign}
Xhit8 in 0 hit charge={0.8*fullscale} tauc={tauc} t0={t_start + 28u} sign={sign}
Xhit9 in 0 hit charge={0.9*fullscale} tauc={tauc} t0={t_start + 32u} sign={sign}
Xhit10 in 0 hit charge={fullscale} tauc={tauc} t0={t_start + 36u} sign={sign}

.save v(out)
.control
set filetype=binary
tran 0.5n 57u 0 5n
write linearity_out.raw v(out)
.endc
.end
