* boost: P1 and P2 kicked line drivers on their switch gates, windows from the clock generator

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
* wire and sequencer clock pins, estimates
CWPHI1 phi1 0 50f
CWPHI2 phi2 0 50f

* ENABLES
* P1 rises just after phi2 opens in cycle 2 and falls three cycles later, P2 rises with it and falls a
* cycle later, as in cycles 12 to 15 of a frame
VEN1 en1s 0 PWL(0 0 14.05n 0 14.15n {vdd} 29.05n {vdd} 29.15n 0)
REN1 en1s en1 50
VEN2 en2s 0 PWL(0 0 14.05n 0 14.15n {vdd} 19.05n {vdd} 19.15n 0)
REN2 en2s en2 50

* DRIVERS
* The drivers have a supply probe of their own, and each line reaches its driver, its switch gates and its
* wire through a probe of its own, so that the post script can split its charge
VIDLE vdd vddl 0
XDP1 en1 vdd p1d p1k vcm vddl 0 pfb_boostdrv
VP1D p1l p1d 0
XDP2 en2 vdd p2d p2k vcm vddl 0 pfb_boostdrv
VP2D p2l p2d 0

* BOOST CAPACITORS
* as in pfb_top
XCBP1 p1l p1k cap_cmim w=44.0u l=44.0u
XCBP2 p2l p2k cap_cmim w=24.5u l=24.5u

* WIRE
* pfb_top's routes from the slices to the drivers; the slices carry their own
VP1W p1l p1w 0
CWP1L p1w 0 90f
VP2W p2l p2w 0
CWP2L p2w 0 90f

* SWITCH CHANNELS
* Every slice port but the lines sits at the top of the signal range. The gate lines are on for the first
* 10 ns, so that the top plates start there too, as after sampling.
VSIG sig0 0 {signal}
RSIG1 sig0 sig1 50
RSIG2 sig0 sig2 50
VGON gon 0 PWL(0 {vdd} 9.9n {vdd} 10n 0)

* P1 AND P2 LOADS
* The four slices as the whole circuit has them: switches, off fingers, bridges and wiring
VP1G p1l p1g 0
VP2G p2l p2g 0
XS0 sig1 sig1 gon gon gon gon gon gon gon gon p1g p2g sig1 sig1 sig1 sig1 0 pfb_slice0
XS1 sig1 sig1 gon gon gon gon gon gon p1g p2g sig1 sig1 sig1 sig1 0 pfb_slice13
XS2 sig1 sig1 gon gon gon gon gon gon p1g p2g sig1 sig1 sig1 sig1 0 pfb_slice2
XS3 sig1 sig1 gon gon gon gon gon gon p1g p2g sig1 sig1 sig1 sig1 0 pfb_slice13
* Threshold references, one finger each more on the lines: a 0.5 um sharing finger as in tap 0's row,
* the narrowest on P1 and so the highest threshold there, and a 2 um bridge finger
XP1A sig1 p1g sig1 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=0.17p ps=1.68u pre_layout=0
XP2A sig2 p2g sig2 0 sg13_lv_nmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0

.option method=gear

* SAVED NODES
* Every node, since the stress scan reads every device on the lines. The threshold is the model's own vth at
* the channel's level and VB = 0, which does not move with the gate.
.save all v(phi1) v(phi2) v(en1) v(en2) v(vdd) v(vcm) v(sig1) v(sig2)
+ v(p1l) v(p1k) v(p2l) v(p2k) v(p1d) v(p2d) v(p1g) v(p2g) v(vddl)
+ i(vidle) i(vp1d) i(vp1g) i(vp1w) i(vp2d) i(vp2g) i(vp2w)
+ @n.xp1a.nsg13_lv_nmos[vth] @n.xp2a.nsg13_lv_nmos[vth]
+ v(xdp1.onb) v(xdp1.nx) v(xdp1.on) v(xdp1.dl1) v(xdp1.dl2) v(xdp1.dlb) v(xdp1.dl) v(xdp1.pub) v(xdp1.px)
+ v(xdp1.pdb) v(xdp1.pud) v(xdp1.kgb) v(xdp1.kx) v(xdp1.ky) v(xdp1.kg) v(xdp1.pg) v(xdp1.ldn) v(xdp1.ldx) v(xdp1.kz)
+ v(xdp2.onb) v(xdp2.nx) v(xdp2.on) v(xdp2.dl1) v(xdp2.dl2) v(xdp2.dlb) v(xdp2.dl) v(xdp2.pub) v(xdp2.px)
+ v(xdp2.pdb) v(xdp2.pud) v(xdp2.kgb) v(xdp2.kx) v(xdp2.ky) v(xdp2.kg) v(xdp2.pg) v(xdp2.ldn) v(xdp2.ldx) v(xdp2.kz)

.control
set num_threads=1
tran 5p 40n uic
set wr_singlescale
set wr_vecnames
wrdata boost.dat allv i(vidle) i(vp1d) i(vp1g) i(vp1w) i(vp2d) i(vp2g) i(vp2w)
.endc
.end
