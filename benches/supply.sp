Sutiva supply sequencing with vddl absent

.include ../spice/sutiva.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vddl=1.2
.param start=0 ramp=0
.param edge=2n
* Take the truncation error at face value (trtol 1, not 7). With the bias cell
* extracted, the run at ss, -20 C stopped with 'timestep too small' after the
* release of pd_in.
.option method=gear reltol=1e-4 trtol=1

* Give every node 1 TOhm to ground. The off stack of the vddl detector
* otherwise leaves nodes with no DC path, and the operating point fails.
.option rshunt=1e12

* vdd, either up from the start or ramped in 2 us
vdd vdd 0 pwl(0 {(1-ramp)*vdd} 2u {vdd})
vbench bench 0 pwl(0 {(1-ramp)*vdd} 2u {vdd})

* vddl absent for 10 us, ramped in 5 us, dropped in 1 us at 30 us
vddl vddl 0 pwl(0 0 10u 0 15u {vddl} 30u {vddl} 31u 0)

* iref from a kit PMOS mirror of a 1 uA bench current
iref_bench mirror 0 1u
xref_diode mirror mirror bench bench sg13_hv_pmos w=2u l=4u
xref_out iref mirror bench bench sg13_hv_pmos w=2u l=4u

* photodiode at 1 uA, its far end at vref
vref_source vref_source 0 1.0
rref vref_source vref 50
ipd pdn vref 1u
cpd pdn vref 2p
rshunt pdn vref 100meg

* load
vload_source vload_source 0 1.6
rload_source vload_source vload 50
xrload out vload 0 rhigh w=0.5u l=30.8u
xcload out vload cap_cmim w=8.15u l=8.15u

* The sequencer holds every pd pin asserted while vddl ramps, so the pins
* follow vddl. It then releases pd_bias, pd_in and pd_out 2 us apart. The
* trim pins, alc_en and sample go high at 16 us, so the drop must force them
* to zero.
vpd_bias pd_bias_drive 0 pwl(0 0 10u 0 15u {vddl} 17u {vddl} {17u+edge} 0)
vpd_in pd_in_drive 0 pwl(0 0 10u 0 15u {vddl} 19u {vddl} {19u+edge} 0)
vpd_out pd_out_drive 0 pwl(0 0 10u 0 15u {vddl} 21u {vddl} {21u+edge} 0)
vtrim trim_drive 0 pwl(0 0 16u 0 {16u+edge} {vddl} 30u {vddl} 31u 0)
rpd_bias pd_bias_drive pd_bias 1k
rpd_in pd_in_drive pd_in 1k
rpd_out pd_out_drive pd_out 1k
rtrim4 trim_drive trim4 1k
rtrim3 trim_drive trim3 1k
rtrim2 trim_drive trim2 1k
rtrim1 trim_drive trim1 1k
rtrim0 trim_drive trim0 1k
ralc trim_drive alc_en 1k
rsample trim_drive sample 1k

xdut vdd 0 vddl pdn pdn vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample sutiva_wired

* start every shifter latch with y low (start=0) or high (start=1)
.ic v(xdut.xchannel.xls_bias.lat)={start*vdd} v(xdut.xchannel.xls_bias.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_in.lat)={start*vdd} v(xdut.xchannel.xls_in.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_out.lat)={start*vdd} v(xdut.xchannel.xls_out.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_t4.lat)={start*vdd} v(xdut.xchannel.xls_t4.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_t3.lat)={start*vdd} v(xdut.xchannel.xls_t3.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_t2.lat)={start*vdd} v(xdut.xchannel.xls_t2.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_t1.lat)={start*vdd} v(xdut.xchannel.xls_t1.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_t0.lat)={start*vdd} v(xdut.xchannel.xls_t0.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_alc.lat)={start*vdd} v(xdut.xchannel.xls_alc.latb)={(1-start)*vdd}
.ic v(xdut.xchannel.xls_sample.lat)={start*vdd} v(xdut.xchannel.xls_sample.latb)={(1-start)*vdd}

.control
save v(vddl) v(vdd) v(out) v(xdut.force) i(vdd)
save v(xdut.xchannel.pd_bias_h) v(xdut.xchannel.pd_in_h) v(xdut.xchannel.pd_out_h)
save v(xdut.xchannel.sign_h) v(xdut.xchannel.mag3_h) v(xdut.xchannel.mag2_h) v(xdut.xchannel.mag1_h) v(xdut.xchannel.mag0_h)
save v(xdut.xchannel.alc_h) v(xdut.xchannel.sample_h)

* run both latch starts with vdd up, then a vdd ramp from zero
set forced = 1
set absent = 0
foreach case 0 1 2
  if $case eq 2
    alterparam start=0
    alterparam ramp=1
  else
    alterparam start=$case
    alterparam ramp=0
  end
  reset
  * Cap the step at 5 ns. With longer steps the run stopped at ss, -20 C with
  * 'timestep too small' where the forced shifters are released together.
  tran 10n 40u 0 5n

  * A run that stopped early, or a drop that was never seen, fails the check.
  let finish = time[length(time) - 1]
  let dropped = 0
  meas tran dropped when v(vddl)=0.8 fall=1 from=20u
  if (finish < 39.9u) or (dropped < 20u)
    set forced = 0
    echo "case $case: the run stopped early or vddl never dropped"
  end

  * Check from 3 us, once vdd is up. The detector gets 5 us from the drop
  * below 0.8 V to force the shifters, and the check resumes after that.
  let high = 0.8 * v(vdd)
  let low = 0.2 * v(vdd)
  let absent_vddl = (v(vddl) lt 0.8) and (time gt 3u)
  let waiting = (time gt dropped) and (time lt dropped + 5u)
  let pd_off = (v(xdut.xchannel.pd_bias_h) lt high) or (v(xdut.xchannel.pd_in_h) lt high) or (v(xdut.xchannel.pd_out_h) lt high)
  let trim_on = (v(xdut.xchannel.sign_h) gt low) or (v(xdut.xchannel.mag3_h) gt low) or (v(xdut.xchannel.mag2_h) gt low)
  let trim_on = trim_on or (v(xdut.xchannel.mag1_h) gt low) or (v(xdut.xchannel.mag0_h) gt low)
  let trim_on = trim_on or (v(xdut.xchannel.alc_h) gt low) or (v(xdut.xchannel.sample_h) gt low)
  let wrong = absent_vddl and (not waiting) and (pd_off or trim_on)
  if vecmax(wrong) > 0
    set forced = 0
    echo "case $case: a pd output was released, or a trim, alc or sample output set, with vddl below 0.8 V"
  end

  * time from the drop below 0.8 V until force rises
  let force_level = v(xdut.force) - 0.5 * v(vdd)
  let forced_at = 0
  meas tran forced_at when force_level=0 rise=1 from=20u
  if forced_at <= dropped
    set forced = 0
    echo "case $case: force never rose after the drop"
  else
    let response = (forced_at - dropped) * 1e6
    echo "case $case: force rose $&response us after vddl fell below 0.8 V"
  end

  * vdd current with vddl absent, before the ramp
  meas tran vdd_amps avg i(vdd) from=8u to=10u
  let absent_na = -vdd_amps * 1e9
  echo "case $case: vdd current with vddl absent $&absent_na nA"
  if absent_na > $absent
    set absent = "$&absent_na"
  end
end

echo "forced_ok = $forced"
echo "ipd_vddl_absent_na = $absent"
.endc

.end
