* rocheck: RO and O kicked line drivers on their switch gates, with F1 as the reference kick

.param vcm=0.4 signal={vcm+0.2}

* SUPPLIES
VDD  vdd  0 {vdd}
VCM  vcm0 0 {vcm}
RCM  vcm0 vcm 5
* decoupling as in pfb_top
XCVCM vcm 0 cap_cmim w=40u l=40u m=4

* CLOCK
VCK ck0 0 PULSE(0 {vdd} 0.95n 100p 100p 2.4n 5n)
RCK ck0 clk 50
XCLK clk phi1 phi2 vdd 0 pfb_clkgen
* gates of the 26 bootstrap generators and the R, RO and F1 drivers
XG1N 0 phi1 0 0 sg13_lv_nmos w=6u l=0.13u m=56
XG1P vdd phi1 vdd vdd sg13_lv_pmos w=6u l=0.13u m=56
* gates of the F2 and O drivers
XG2N 0 phi2 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=2
XG2P vdd phi2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=2
CWPHI1 phi1 0 50f
CWPHI2 phi2 0 50f

* ENABLES
* High for two cycles from just after phi2 opens, so each line gets one whole window
VEN en0 0 PWL(0 0 14.05n 0 14.15n {vdd} 24.05n {vdd} 24.15n 0)
REN en0 en 50

* DRIVERS
* Each line reaches its driver, its switch gates and its wire through a probe of its own, so that the post
* script can split its charge
XDRO en phi1 rod rok vcm vdd 0 pfb_boostdrv
VROD rol rod 0
XDO en phi2 od ok vcm vdd 0 pfb_boostdrv
VOD ol od 0
XDF1 en phi1 f1d f1k vcm vdd 0 pfb_boostdrv
VF1D f1l f1d 0

* BOOST CAPACITORS
* as in pfb_top
XCBRO rol rok cap_cmim w=15.0u l=15.0u
XCBO ol ok cap_cmim w=15.8u l=15.8u
XCBF1 f1l f1k cap_cmim w=20.5u l=20.5u

* WIRE
* as in pfb_top
VROW rol row 0
CWROL row 0 20f
VOW ol ow 0
CWOL ow 0 20f
VF1W f1l f1w 0
CWF1L f1w 0 40f

* SWITCH CHANNELS
* at the top of the signal range
VSIG sig0 0 {signal}
RSIGR sig0 sigr 50
RSIGO sig0 sigo 50
RSIGF sig0 sigf 50

* LOADS
* Output resets (8 x 2 um), output switches (8 x 4 um) and stage-1 switches (8 x 16 um) of pfb_fft
VROG rol rog 0
XRO sigr rog sigr 0 sg13_lv_nmos w=2u l=0.13u m=8
VOG ol og 0
XO  sigo og  sigo 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=8
VF1G f1l f1g 0
XF1 sigf f1g sigf 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=8

.option method=gear

* SAVED NODES
* The threshold is the model's own vth at the channel's level and VB = 0, which does not move with the gate
.save v(phi1) v(phi2) v(en) v(vdd) v(vcm) v(sigr) v(sigo) v(sigf) v(rol) v(rok) v(ol) v(ok) v(f1l) v(f1k)
+ v(rod) v(od) v(f1d) v(rog) v(og) v(f1g)
+ i(vrod) i(vrog) i(vrow) i(vod) i(vog) i(vow) i(vf1d) i(vf1g) i(vf1w)
+ @n.xro.nsg13_lv_nmos[vth] @n.xo.nsg13_lv_nmos[vth] @n.xf1.nsg13_lv_nmos[vth]
+ v(xdro.onb) v(xdro.nx) v(xdro.on) v(xdro.dl1) v(xdro.dl2) v(xdro.dlb) v(xdro.dl) v(xdro.pub) v(xdro.px)
+ v(xdro.pdb) v(xdro.pud) v(xdro.kgb) v(xdro.kx) v(xdro.ky) v(xdro.kg) v(xdro.pg) v(xdro.ldn) v(xdro.ldx) v(xdro.kz) v(xdro.ons)
+ v(xdo.onb) v(xdo.nx) v(xdo.on) v(xdo.dl1) v(xdo.dl2) v(xdo.dlb) v(xdo.dl) v(xdo.pub) v(xdo.px)
+ v(xdo.pdb) v(xdo.pud) v(xdo.kgb) v(xdo.kx) v(xdo.ky) v(xdo.kg) v(xdo.pg) v(xdo.ldn) v(xdo.ldx) v(xdo.kz) v(xdo.ons)
+ v(xdf1.onb) v(xdf1.nx) v(xdf1.on) v(xdf1.dl1) v(xdf1.dl2) v(xdf1.dlb) v(xdf1.dl) v(xdf1.pub) v(xdf1.px)
+ v(xdf1.pdb) v(xdf1.pud) v(xdf1.kgb) v(xdf1.kx) v(xdf1.ky) v(xdf1.kg) v(xdf1.pg) v(xdf1.ldn) v(xdf1.ldx) v(xdf1.kz) v(xdf1.ons)

.control
set num_threads=1
tran 5p 27n uic
set wr_singlescale
set wr_vecnames
wrdata boost.dat allv i(vrod) i(vrog) i(vrow) i(vod) i(vog) i(vow) i(vf1d) i(vf1g) i(vf1w)
.endc
.end
