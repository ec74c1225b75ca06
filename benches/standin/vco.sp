* behavioural stand-in: f = f0 + code*fstep + kv*(vctrl - 0.3), icp_ref sinks (ibase + code*iu + vctrl/rd)/8
* quadrature integrator pair on 1 pF, amplitude held near 1 V, so no node grows with time
.subckt vco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd vss
.param f0=0.52e9 fstep=0.09e9 kv=0.4e9 ibase=120e-6 iu=64e-6 rd=3.5e3
bcode code 0 v=(v(band0)>0.6 ? 1 : 0) + (v(band1)>0.6 ? 2 : 0) + (v(band2)>0.6 ? 4 : 0)
bomega omega 0 v=6.283185307e-9*(f0 + fstep*v(code) + kv*(v(vctrl)-0.3))
bx 0 x i=1e-3*(-v(omega)*v(y) + 0.2*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by 0 y i=1e-3*(v(omega)*v(x) + 0.2*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
cx x 0 1p
ikick 0 x pwl(0 0 10p 10m 100p 10m 110p 0)
cy y 0 1p
bout vco_out vss v=v(vdd)*(0.5 + 0.5*tanh(8*v(x)))
bicp icp_ref vss i=(ibase + iu*v(code) + v(vctrl)/rd)/8
.ends vco
