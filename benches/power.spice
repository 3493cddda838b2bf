baltot power: mean supply current over 10 us with no hit, 20 us after enable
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
Xdut in out vth vbl pol rng en vdd 0 baltot

.save i(VDD) v(vdd)
.control
tran 2n 31u 0 10n
meas tran supply_a avg i(VDD) from=20.5u to=30.5u
meas tran supply_v avg v(vdd) from=20.5u to=30.5u
let power = -supply_a * supply_v * 1e6
echo "power_uw = $&power"
.endc
.end
