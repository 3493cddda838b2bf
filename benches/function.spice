baltot function: hits of 10% and 100% of full scale, a hit while disabled, a hit after enable
.param polarity=0 range=0 cdet=10p leakage=20n tauc=10n
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include benches/settle.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
Ven en_src 0 PWL(0 0 0.5u 0 0.5005u {vdd} {t_start + 15u} {vdd} {t_start + 15.0005u} 0 {t_start + 20u} 0 {t_start + 20.0005u} {vdd})
Ren en_src en 1k

Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xhit1 in 0 hit charge={0.1*fullscale} tauc={tauc} t0={t_start + 5u} sign={sign}
Xhit2 in 0 hit charge={fullscale} tauc={tauc} t0={t_start + 10u} sign={sign}
Xhit3 in 0 hit charge={fullscale} tauc={tauc} t0={t_start + 17u} sign={sign}
Xhit4 in 0 hit charge={0.5*fullscale} tauc={tauc} t0={t_start + 45u} sign={sign}

Xdut in out vth vbl pol rng en vdd 0 baltot

.save v(out) v(in) v(xdut.csaout) v(xdut.totin) v(xdut.totout) v(xdut.xcore.pzout) v(vdd)
.control
set filetype=binary
tran 1n 67u 0 5n
write function_out.raw v(out) v(xdut.totout)
* lowest and highest levels of IN, CSAOUT, PZOUT, TOTIN and TOTOUT against the rails, in mV
* beyond them (negative inside), above all at the enable edges and at power-up
let overshoot = 0
let in_below = -vecmin(v(in)) * 1e3
let in_above = vecmax(v(in) - v(vdd)) * 1e3
echo "in_below_mv = $&in_below"
echo "in_above_mv = $&in_above"
if in_below > overshoot
  let overshoot = in_below
end
if in_above > overshoot
  let overshoot = in_above
end
let csaout_below = -vecmin(v(xdut.csaout)) * 1e3
let csaout_above = vecmax(v(xdut.csaout) - v(vdd)) * 1e3
echo "csaout_below_mv = $&csaout_below"
echo "csaout_above_mv = $&csaout_above"
if csaout_below > overshoot
  let overshoot = csaout_below
end
if csaout_above > overshoot
  let overshoot = csaout_above
end
let pzout_below = -vecmin(v(xdut.xcore.pzout)) * 1e3
let pzout_above = vecmax(v(xdut.xcore.pzout) - v(vdd)) * 1e3
echo "pzout_below_mv = $&pzout_below"
echo "pzout_above_mv = $&pzout_above"
if pzout_below > overshoot
  let overshoot = pzout_below
end
if pzout_above > overshoot
  let overshoot = pzout_above
end
let totin_below = -vecmin(v(xdut.totin)) * 1e3
let totin_above = vecmax(v(xdut.totin) - v(vdd)) * 1e3
echo "totin_below_mv = $&totin_below"
echo "totin_above_mv = $&totin_above"
if totin_below > overshoot
  let overshoot = totin_below
end
if totin_above > overshoot
  let overshoot = totin_above
end
let totout_below = -vecmin(v(xdut.totout)) * 1e3
let totout_above = vecmax(v(xdut.totout) - v(vdd)) * 1e3
echo "totout_below_mv = $&totout_below"
echo "totout_above_mv = $&totout_above"
if totout_below > overshoot
  let overshoot = totout_below
end
if totout_above > overshoot
  let overshoot = totout_above
end
echo "overshoot_mv = $&overshoot"
.endc
.end
