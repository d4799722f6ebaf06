Sutiva input-referred current noise with 2 pF

.include board.inc
.include power_pins.inc
.include trim_pins.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param cpd=2p

* Start each operating point in gmin stepping. The direct Newton start lost
* the 2 uA point at ss, -20 C once every leaf was extracted.
.option noopiter

.control
set wr_singlescale
set wr_vecnames
echo > currents.txt

* noise at 100 kHz with no and with full photocurrent, with every device's part
* The last argument of noise (points per summary) makes ngspice keep each
* device's output density in the plot, which print all writes out.
foreach current 0 2u
  alter ipd dc = $current
  noise v(out) ipd lin 1 100k 100k 1
  setplot noise1
  let picoamps = inoise_spectrum * 1e12
  echo "in_pa_rthz = $&picoamps"
  print all > parts_{$current}.txt
  echo $current >> currents.txt
  destroy all
end

* dark input noise spectra without and with the photodiode
alter ipd dc = 0
foreach capacitance 0 2
  alter cpd = {$capacitance}p
  noise v(out) ipd dec 10 100 10meg
  setplot noise1
  wrdata noise_{$capacitance}pf.dat inoise_spectrum
  destroy all
end
.endc
.end
