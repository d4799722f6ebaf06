* Bandwidth with 2 pF at no, half and full photocurrent

.control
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
