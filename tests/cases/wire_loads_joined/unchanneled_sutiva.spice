* Macro that leaves its channel out, for the wire load generator's test

.include amp.spice
.include source.spice
.include wire_loads.spice

.subckt sutiva_channel vdd vss in out feed bias
xbias vdd vss bias source
xfirst vdd vss in out bias amp
xfeed vdd vss feed out bias amp
.ends sutiva_channel

.subckt sutiva vdd vss in out
xfirst vdd vss in out bias amp
.ends sutiva

.subckt sutiva_wired vdd vss in out
xchannel vdd vss in out in bias sutiva_channel
xw_in in vss cparasitic c={wire_in}
xw_out out vss cparasitic c={wire_out}
xw_bias bias vdd cparasitic c={wire_bias}
.ends sutiva_wired
