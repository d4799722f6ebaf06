Sutiva transimpedance against frequency with 2 pF

.include board.inc
.include power_pins.inc
.include trim_pins.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param pdac=1 cpd=2p

* Start each operating point in gmin stepping. The direct Newton start lost
* the 2 uA point at ss, -20 C once every leaf was extracted.
.option noopiter

.control
* bandwidth at no, half and full photocurrent
foreach current 0 1u 2u
  alter ipd dc = $current
  ac dec 40 1k 100meg
  meas ac flat find vdb(out) at=1k
  let edge = flat - 3
  meas ac corner when vdb(out)=edge fall=1
  let bandwidth = corner / 1e6
  echo "bw_mhz = $&bandwidth"
end
.endc
.end
