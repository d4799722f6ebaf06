* Two-cell channel for the wire load generator's test

.include amp.spice
.include source.spice
.include wire_loads.spice

.subckt sutiva_channel vdd vss in out mid bias
xbias vdd vss bias source
xfirst vdd vss in mid bias amp
xsecond vdd vss mid out bias amp
.ends sutiva_channel

.subckt sutiva vdd vss in out
xchannel vdd vss in out mid bias sutiva_channel
.ends sutiva

.subckt sutiva_wired vdd vss in out
xchannel vdd vss in out mid bias sutiva_channel
xw_in in vss cparasitic c={wire_in}
xw_mid mid vss cparasitic c={wire_mid}
xw_out out vss cparasitic c={wire_out}
xw_bias bias vdd cparasitic c={wire_bias}
.ends sutiva_wired
