baltot matching: a 4 fC hit in the fine range, one mismatch sample a run
.param polarity=0 range=1 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include benches/settle.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 0.5u 0 0.5005u {vdd})
Ren en_src en 1k
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit in 0 hit charge=4f tauc={tauc} t0={t_start} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

.save v(out)
.control
set filetype=binary
tran 0.5n 20.6u 0 5n
write matching_out.raw v(out)
.endc
.end
