ring supply regulator: loop gain with the ring's load, the loop cut at its amplifier's inputs
* benches/ringreg.py writes ringreg_open.spice (the corner's ringreg with the divider tap fb
* joined to the pairs' gates through 1 GH and the test signal fed in through 1 F) and the loads
.include ringreg_open.spice
.include ringreg_load.spice
vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias
xreg vrf iamp vring vdd 0 ringreg_open

* the ring as the regulator sees it: its mean supply current, its slope against the rail and
* the capacitance that its stages switch, each from ringreg_load.spice (benches/ringreg.py)
iload vring 0 {iload}
rload vring 0 {load_ohm}
cload vring 0 {load_f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let n = nloads
set n = "$&n"
set k = 0
while $k < $n
  let cur = load_$k
  alter iload dc = $&cur
  ac dec 40 10k 3g
  let tr = real(v(xreg.fb)/v(xreg.fbi))
  let ti = imag(v(xreg.fb)/v(xreg.fbi))
  wrdata ringreg_loop_$k tr ti
  echo "ringreg_load $k $&cur"
  destroy all
  let kk = $k + 1
  set k = "$&kk"
end
.endc
.end
