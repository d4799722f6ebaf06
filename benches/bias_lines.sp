Bias cell alone, gate lines after the release of pd_bias

.param vdd=3.3 vddl=1.2
.param release=1u edge=5n
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.spice
.include ../spice/wire_loads.spice
.option method=gear reltol=1e-4

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vbench bench 0 {vdd}

* iref from a kit PMOS mirror of a 1 uA bench current
ibench mirror 0 1u
xref_diode mirror mirror bench bench sg13_hv_pmos w=2u l=4u
xref_out iref mirror bench bench sg13_hv_pmos w=2u l=4u

* pd_bias released at 1 us, both level shifter outputs through the output
* resistance of their drivers
vpd pd_drive 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rpd pd_drive pd 2k
ven en_drive 0 pwl(0 0 {release} 0 {release+edge} {vdd})
ren en_drive en 2k

xdut vdd 0 vddl iref pd en nbias pbias pcas force bias

* Load each line with the gate area that it drives in the channel: nbias
* 288 um2 (input_stage 80, follower_p 16, follower_n 160, ambient_loop 32),
* pbias 608.6 um2 (input_stage 90, follower_p 180, follower_n 108, trim_dac
* 222.6, ambient_loop 8) and pcas 20 um2 (the two cascodes of follower_n).
xload_nbias 0 nbias 0 0 sg13_hv_nmos w=36u l=8u ng=4
xload_pbias vdd pbias vdd vdd sg13_hv_pmos w=101.43u l=6u ng=11
xload_pcas vdd pcas vdd vdd sg13_hv_pmos w=20u l=1u ng=4

* top-level wires of the three lines, as in the top cell
xw_nbias nbias 0 cparasitic c={wire_nbias}
xw_pbias pbias vdd cparasitic c={wire_pbias}
xw_pcas pcas vdd cparasitic c={wire_pcas}

.control
save v(nbias) v(pbias) v(pcas) v(vdd) v(pd)
tran 2n 12u

* Measure each line as the gate drive from its own rail and find the last
* time it stands more than 1% away from its final value.
let start = 1.0025e-6
let latest = 0
let drive_nbias = v(nbias)
let drive_pbias = v(vdd) - v(pbias)
let drive_pcas = v(vdd) - v(pcas)
foreach line nbias pbias pcas
  meas tran final_{$line} avg drive_{$line} from=11u to=12u
  let final = final_{$line}
  let away = abs(drive_{$line} - final) - 0.01 * final
  meas tran last_{$line} when away=0 cross=LAST
  let settle = (last_{$line} - start) * 1e6
  echo "settle_{$line}_us = $&settle"
  echo "final_{$line}_v = $&final"
  if settle > latest
    let latest = settle
  end
end
echo "settle_us = $&latest"
.endc
.end
