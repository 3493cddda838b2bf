baltot nodeset: the enabled channel after a transient power-up, for the other benches' nodesets
.param polarity=0 range=0 cdet=10p leakage=20n step=10n
.csparam step={step}
.include benches/strip.spice
.include benches/pins.spice
.include design/baltot.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
Ven en 0 {vdd}
Xstrip in 0 strip cdet={cdet} leakage={leakage} sign={sign}
Xdut in out vth vbl pol rng en vdd 0 baltot

* tools/nodesets.py turns the node voltages written here into the .nodeset files under
* benches/nodesets. The 30 us transient powers the channel up from zero through its own ready
* sequence, as the benches' transient fallback does; the benches' Newton solutions then start
* from these levels and settle the holder's integrators exactly.
.control
set filetype=binary
optran 0 0 0 $&step 30u 0
op
wrnodev nodes.ic
let in_v = v(in)
let csaout_v = v(xdut.csaout)
let totin_v = v(xdut.totin)
let totout_v = v(xdut.totout)
let rdy_v = v(xdut.xcore.rdy)
print in_v csaout_v totin_v totout_v rdy_v > nodeset_state.txt
.endc
.end
