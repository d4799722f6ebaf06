Trim DAC alone, steps of every code of both signs

.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.spice

* Give every node 1 TOhm to ground. The sink mirror carries no current at
* code 0, and the off stack of the vddl detector has no DC path, so the
* operating points fail without it.
.option rshunt=1e12

* supplies and the bias cell, powered up
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 0
ven en 0 {vdd}
ibench mirror 0 1u
xref_diode mirror mirror vdd vdd sg13_hv_pmos w=2u l=4u
xref_out iref mirror vdd vdd sg13_hv_pmos w=2u l=4u
xbias vdd 0 vddl iref pd en nbias pbias pcas force bias

* in held at vref through its source resistance, metered as the current sourced into in
vref_source vref_source 0 1.0
rref vref_source vref 50
vmeter in vref 0

* code pins from level-shifted drivers, all at code 0 to begin with
vs s_drive 0 0
vsb sb_drive 0 {vdd}
vm3 m3_drive 0 0
vm3b m3b_drive 0 {vdd}
vm2 m2_drive 0 0
vm2b m2b_drive 0 {vdd}
vm1 m1_drive 0 0
vm1b m1b_drive 0 {vdd}
vm0 m0_drive 0 0
vm0b m0b_drive 0 {vdd}
rs s_drive s 1k
rsb sb_drive sb 1k
rm3 m3_drive m3 1k
rm3b m3b_drive m3b 1k
rm2 m2_drive m2 1k
rm2b m2b_drive m2b 1k
rm1 m1_drive m1 1k
rm1b m1b_drive m1b 1k
rm0 m0_drive m0 1k
rm0b m0b_drive m0b 1k

xdac vdd 0 in s sb m3 m3b m2 m2b m1 m1b m0 m0b nbias pbias pd en trim_dac

.control
option numdgt=7

* read the pin level from a first operating point
op
let supply = v(vdd)
set high = "$&supply"
set smallest = 1000
set largest = -1000

* One operating point a code. Each step is taken in the direction of its
* sign, so a code that runs backwards gives a negative step.
foreach sign 0 1
  set side = source
  if $sign > 0
    set side = sink
  end
  let sign_level = $sign * $high
  let other_level = $high - sign_level
  alter vs dc = $&sign_level
  alter vsb dc = $&other_level
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit3 = floor($code / 8)
    let bit2 = floor($code / 4) - 2 * floor($code / 8)
    let bit1 = floor($code / 2) - 2 * floor($code / 4)
    let bit0 = $code - 2 * floor($code / 2)
    foreach bit 0 1 2 3
      let level = bit{$bit} * $high
      let level_b = $high - level
      alter vm{$bit} dc = $&level
      alter vm{$bit}b dc = $&level_b
    end
    op
    let now = i(vmeter) * 1e9
    if $code > 0
      let step = (1 - 2 * $sign) * (now - $previous)
      echo "step_{$side}_{$code}_na = $&step"
      if step < $smallest
        set smallest = "$&step"
      end
      if step > $largest
        set largest = "$&step"
      end
    end
    set previous = "$&now"
  end
  echo "full_scale_{$side}_na = $previous"
end

echo "step_min_na = $smallest"
echo "step_max_na = $largest"
.endc

.end
