ring supply regulator: supply rejection, output noise and the output held at the lowest supply
* benches/ringreg.py writes ringreg_load.spice: the loads, and the supply and temperatures of
* the holding cases
.include ringreg_load.spice
vsup vdd 0 {vdd} ac 1
xbias iunit iamp vmid vrf vdd 0 bias
* a 0 V source reads the regulator's own supply current
vreg vdd vdd_reg 0
xreg vrf iamp vring vdd_reg 0 ringreg

* the ring as the regulator sees it, as in benches/ringreg_loop.sp
iload vring 0 {iload}
rload vring 0 {load_ohm}
cload vring 0 {load_f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vs = v(vdd)
let vr = v(vring)
let ir = i(vreg)
echo "ringreg_op $&vs $&vr $&ir"
ac dec 40 10k 1g
let gr = real(v(vring))
let gi = imag(v(vring))
wrdata ringreg_psrr.txt gr gi
noise v(vring) vsup dec 40 10k 100meg
setplot noise1
let density = onoise_spectrum
wrdata ringreg_noise.txt density
setplot const

* the output held at the lowest supply with the largest load, at the three temperatures
let n = nhold
set n = "$&n"
set k = 0
while $k < $n
  let tc = hold_temp_$k
  set tc = "$&tc"
  option temp = $tc
  let sup = hold_vdd_$k
  alter vsup dc = $&sup
  let cur = hold_load_$k
  alter iload dc = $&cur
  op
  let vs = v(vdd)
  let vr = v(vring)
  echo "ringreg_hold $k $tc $&vs $&cur $&vr"
  destroy all
  let kk = $k + 1
  set k = "$&kk"
end
.endc
.end
