baltot record: pulse pair, a 4 fC hit alone, then 1 us and 3 us after a full-scale coarse hit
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

* hit times must match the post's list in records/baltot.toml
Xalone in 0 hit charge=4f tauc={tauc} t0={t_start} sign={sign}
Xfull1 in 0 hit charge={fullscale} tauc={tauc} t0={t_start + 5u} sign={sign}
Xsmall1 in 0 hit charge=4f tauc={tauc} t0={t_start + 6u} sign={sign}
Xfull2 in 0 hit charge={fullscale} tauc={tauc} t0={t_start + 12u} sign={sign}
Xsmall2 in 0 hit charge=4f tauc={tauc} t0={t_start + 15u} sign={sign}

.save v(out)
.control
set filetype=binary
tran 0.5n 37u 0 5n
write pair_out.raw v(out)
.endc
.end
