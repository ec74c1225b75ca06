preset of vctrl to vmid from 0 v
.options method=trap

vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias

* pump held off with preset asserted
ven enin 0 0
vpr prin 0 {vdd}
vlo lowin 0 0
xbup up lowin vdd 0 sg13g2_buf_1
xiup upb lowin vdd 0 sg13g2_inv_1
xbdn dn lowin vdd 0 sg13g2_buf_1
xidn dnb lowin vdd 0 sg13g2_inv_1
xben cp_en enin vdd 0 sg13g2_buf_1
xbpr preset prin vdd 0 sg13g2_buf_1

xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd 0 cp
xlpf vctrl 0 lpf

* the oscillator's pump reference, an nmos mirror of iamp near i_t/8
xref icp_ref iamp 0 0 sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

.ic v(vctrl)=0 v(xlpf.mid)=0

.control
set num_threads=1
tran 2n 2.5u
let gap = v(vmid) - v(vctrl)
let settle_time = -1
meas tran settle_time when gap=1m fall=1 > /dev/null
meas tran vmid_end find v(vmid) at=2.5u > /dev/null
meas tran vctrl_end find v(vctrl) at=2.5u > /dev/null
if settle_time < 0
  echo preset_error vctrl never came within 1 mV of vmid
  quit 1
end
echo preset_settle_s $&settle_time
echo preset_end_v $&vmid_end $&vctrl_end
.endc
.end
