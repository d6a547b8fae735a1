* stress: whole circuit at full scale with the test path on for part of the second frame
.include $ROOT/cells/pfb_top.spice
.include $ROOT/build/rtl/pfb_sequencer_cells.spice

.param vcm=0.4 swing=0.2

* SUPPLIES
VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
VCM  vcm0 0 {vcm}
RCM  vcm0 vcm 5

* CLOCK AND CONTROLS
* Cycle 0 of frame j opens at 11 ns + 80 ns j. TEST_EN is latched low in cycle 15 of frame 0, so frame 1
* runs normally while the pin keeps the mux and buffer on from 100 to 150 ns.
VCK  ck0 0 PULSE(0 {vdd} 0.95n 100p 100p 2.4n 5n)
RCK  ck0 clk 50
VRST rst0 0 PWL(0 0 3.45n 0 3.55n {vdd})
RRST rst0 rst_n 50
VTE  te0 0 PWL(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)
RTE  te0 test_en 50
VTL  tlow 0 0
RTS0 tlow ts0 50
RTS1 tlow ts1 50
RTS2 tlow ts2 50
RTS3 tlow ts3 50
RTC0 tlow tc0 50
RTC1 tlow tc1 50

* INPUT
* Full scale held at the extremes: every P node sits at 0.6 V and every N node at 0.2 V
VIP inp0 0 {vcm+swing}
VIN inn0 0 {vcm-swing}
RINP inp0 vinp 50
RINN inn0 vinn 50

* DEVICE UNDER TEST
XDUT vinp vinn vcm clk rst_n test_en ts0 ts1 ts2 ts3 tc0 tc1
+ out0p out0n out1ip out1in out1qp out1qn out2p out2n valid toutp toutn vdd vddh 0 pfb_top

* LOADS
XL0P out0p  0 cap_cmim w=11.5u l=11.5u
XL0N out0n  0 cap_cmim w=11.5u l=11.5u
XLIP out1ip 0 cap_cmim w=11.5u l=11.5u
XLIN out1in 0 cap_cmim w=11.5u l=11.5u
XLQP out1qp 0 cap_cmim w=11.5u l=11.5u
XLQN out1qn 0 cap_cmim w=11.5u l=11.5u
XL2P out2p  0 cap_cmim w=11.5u l=11.5u
XL2N out2n  0 cap_cmim w=11.5u l=11.5u
CTP toutp 0 5p
CTN toutn 0 5p

* SOLVER
.option method=gear klu

* SAVED NODES
* Every net on a MOS terminal outside the kit-cell sequencer, drawn cells as extracted. After a cell
* change, 'SIGNOFF_DIR=<run folder> python3 benches/stress_post.py --save-list' prints the cards again.
.save v(clk) v(out0n) v(out0p) v(out1in) v(out1ip) v(out1qn) v(out1qp) v(out2n)
+ v(out2p) v(tc0) v(tc1) v(test_en) v(toutn) v(toutp) v(vcm) v(vdd)
+ v(vddh) v(vinn) v(vinp) v(xdut.enh) v(xdut.enhb) v(xdut.f1e) v(xdut.f1k) v(xdut.f1l)
+ v(xdut.f2e) v(xdut.f2k) v(xdut.f2l) v(xdut.gn0) v(xdut.gn1) v(xdut.gn10) v(xdut.gn11) v(xdut.gn12)
+ v(xdut.gn2) v(xdut.gn3) v(xdut.gn4) v(xdut.gn5) v(xdut.gn6) v(xdut.gn7) v(xdut.gn8) v(xdut.gn9)
+ v(xdut.gp0) v(xdut.gp1) v(xdut.gp10) v(xdut.gp11) v(xdut.gp12) v(xdut.gp2) v(xdut.gp3) v(xdut.gp4)
+ v(xdut.gp5) v(xdut.gp6) v(xdut.gp7) v(xdut.gp8) v(xdut.gp9) v(xdut.muxn) v(xdut.muxp) v(xdut.ok)
+ v(xdut.ol) v(xdut.p1e) v(xdut.p1k) v(xdut.p1l) v(xdut.p2e) v(xdut.p2k) v(xdut.p2l) v(xdut.phi1)
+ v(xdut.phi2) v(xdut.re) v(xdut.rk) v(xdut.rl) v(xdut.roe) v(xdut.rok) v(xdut.rol) v(xdut.se0)
+ v(xdut.se1) v(xdut.se10) v(xdut.se11) v(xdut.se12) v(xdut.se2) v(xdut.se3) v(xdut.se4) v(xdut.se5)
+ v(xdut.se6) v(xdut.se7) v(xdut.se8) v(xdut.se9) v(xdut.xbn0.boot_bottom) v(xdut.xbn0.boot_top) v(xdut.xbn0.cascode) v(xdut.xbn0.discharge)
+ v(xdut.xbn0.discharge_stack) v(xdut.xbn0.off) v(xdut.xbn0.off_stack) v(xdut.xbn0.on) v(xdut.xbn0.pass_gate) v(xdut.xbn0.pulldown) v(xdut.xbn0.released) v(xdut.xbn0.reset)
+ v(xdut.xbn0.reset_n) v(xdut.xbn1.boot_bottom) v(xdut.xbn1.boot_top) v(xdut.xbn1.cascode) v(xdut.xbn1.discharge) v(xdut.xbn1.discharge_stack) v(xdut.xbn1.off) v(xdut.xbn1.off_stack)
+ v(xdut.xbn1.on) v(xdut.xbn1.pass_gate) v(xdut.xbn1.pulldown) v(xdut.xbn1.released) v(xdut.xbn1.reset) v(xdut.xbn1.reset_n) v(xdut.xbn10.boot_bottom) v(xdut.xbn10.boot_top)
+ v(xdut.xbn10.cascode) v(xdut.xbn10.discharge) v(xdut.xbn10.discharge_stack) v(xdut.xbn10.off) v(xdut.xbn10.off_stack) v(xdut.xbn10.on) v(xdut.xbn10.pass_gate) v(xdut.xbn10.pulldown)
+ v(xdut.xbn10.released) v(xdut.xbn10.reset) v(xdut.xbn10.reset_n) v(xdut.xbn11.boot_bottom) v(xdut.xbn11.boot_top) v(xdut.xbn11.cascode) v(xdut.xbn11.discharge) v(xdut.xbn11.discharge_stack)
+ v(xdut.xbn11.off) v(xdut.xbn11.off_stack) v(xdut.xbn11.on) v(xdut.xbn11.pass_gate) v(xdut.xbn11.pulldown) v(xdut.xbn11.released) v(xdut.xbn11.reset) v(xdut.xbn11.reset_n)
+ v(xdut.xbn12.boot_bottom) v(xdut.xbn12.boot_top) v(xdut.xbn12.cascode) v(xdut.xbn12.discharge) v(xdut.xbn12.discharge_stack) v(xdut.xbn12.off) v(xdut.xbn12.off_stack) v(xdut.xbn12.on)
+ v(xdut.xbn12.pass_gate) v(xdut.xbn12.pulldown) v(xdut.xbn12.released) v(xdut.xbn12.reset) v(xdut.xbn12.reset_n) v(xdut.xbn2.boot_bottom) v(xdut.xbn2.boot_top) v(xdut.xbn2.cascode)
+ v(xdut.xbn2.discharge) v(xdut.xbn2.discharge_stack) v(xdut.xbn2.off) v(xdut.xbn2.off_stack) v(xdut.xbn2.on) v(xdut.xbn2.pass_gate) v(xdut.xbn2.pulldown) v(xdut.xbn2.released)
+ v(xdut.xbn2.reset) v(xdut.xbn2.reset_n) v(xdut.xbn3.boot_bottom) v(xdut.xbn3.boot_top) v(xdut.xbn3.cascode) v(xdut.xbn3.discharge) v(xdut.xbn3.discharge_stack) v(xdut.xbn3.off)
+ v(xdut.xbn3.off_stack) v(xdut.xbn3.on) v(xdut.xbn3.pass_gate) v(xdut.xbn3.pulldown) v(xdut.xbn3.released) v(xdut.xbn3.reset) v(xdut.xbn3.reset_n) v(xdut.xbn4.boot_bottom)
+ v(xdut.xbn4.boot_top) v(xdut.xbn4.cascode) v(xdut.xbn4.discharge) v(xdut.xbn4.discharge_stack) v(xdut.xbn4.off) v(xdut.xbn4.off_stack) v(xdut.xbn4.on) v(xdut.xbn4.pass_gate)
+ v(xdut.xbn4.pulldown) v(xdut.xbn4.released) v(xdut.xbn4.reset) v(xdut.xbn4.reset_n) v(xdut.xbn5.boot_bottom) v(xdut.xbn5.boot_top) v(xdut.xbn5.cascode) v(xdut.xbn5.discharge)
+ v(xdut.xbn5.discharge_stack) v(xdut.xbn5.off) v(xdut.xbn5.off_stack) v(xdut.xbn5.on) v(xdut.xbn5.pass_gate) v(xdut.xbn5.pulldown) v(xdut.xbn5.released) v(xdut.xbn5.reset)
+ v(xdut.xbn5.reset_n) v(xdut.xbn6.boot_bottom) v(xdut.xbn6.boot_top) v(xdut.xbn6.cascode) v(xdut.xbn6.discharge) v(xdut.xbn6.discharge_stack) v(xdut.xbn6.off) v(xdut.xbn6.off_stack)
+ v(xdut.xbn6.on) v(xdut.xbn6.pass_gate) v(xdut.xbn6.pulldown) v(xdut.xbn6.released) v(xdut.xbn6.reset) v(xdut.xbn6.reset_n) v(xdut.xbn7.boot_bottom) v(xdut.xbn7.boot_top)
+ v(xdut.xbn7.cascode) v(xdut.xbn7.discharge) v(xdut.xbn7.discharge_stack) v(xdut.xbn7.off) v(xdut.xbn7.off_stack) v(xdut.xbn7.on) v(xdut.xbn7.pass_gate) v(xdut.xbn7.pulldown)
+ v(xdut.xbn7.released) v(xdut.xbn7.reset) v(xdut.xbn7.reset_n) v(xdut.xbn8.boot_bottom) v(xdut.xbn8.boot_top) v(xdut.xbn8.cascode) v(xdut.xbn8.discharge) v(xdut.xbn8.discharge_stack)
+ v(xdut.xbn8.off) v(xdut.xbn8.off_stack) v(xdut.xbn8.on) v(xdut.xbn8.pass_gate) v(xdut.xbn8.pulldown) v(xdut.xbn8.released) v(xdut.xbn8.reset) v(xdut.xbn8.reset_n)
+ v(xdut.xbn9.boot_bottom) v(xdut.xbn9.boot_top) v(xdut.xbn9.cascode) v(xdut.xbn9.discharge) v(xdut.xbn9.discharge_stack) v(xdut.xbn9.off) v(xdut.xbn9.off_stack) v(xdut.xbn9.on)
+ v(xdut.xbn9.pass_gate) v(xdut.xbn9.pulldown) v(xdut.xbn9.released) v(xdut.xbn9.reset) v(xdut.xbn9.reset_n) v(xdut.xbp0.boot_bottom) v(xdut.xbp0.boot_top) v(xdut.xbp0.cascode)
+ v(xdut.xbp0.discharge) v(xdut.xbp0.discharge_stack) v(xdut.xbp0.off) v(xdut.xbp0.off_stack) v(xdut.xbp0.on) v(xdut.xbp0.pass_gate) v(xdut.xbp0.pulldown) v(xdut.xbp0.released)
+ v(xdut.xbp0.reset) v(xdut.xbp0.reset_n) v(xdut.xbp1.boot_bottom) v(xdut.xbp1.boot_top) v(xdut.xbp1.cascode) v(xdut.xbp1.discharge) v(xdut.xbp1.discharge_stack) v(xdut.xbp1.off)
+ v(xdut.xbp1.off_stack) v(xdut.xbp1.on) v(xdut.xbp1.pass_gate) v(xdut.xbp1.pulldown) v(xdut.xbp1.released) v(xdut.xbp1.reset) v(xdut.xbp1.reset_n) v(xdut.xbp10.boot_bottom)
+ v(xdut.xbp10.boot_top) v(xdut.xbp10.cascode) v(xdut.xbp10.discharge) v(xdut.xbp10.discharge_stack) v(xdut.xbp10.off) v(xdut.xbp10.off_stack) v(xdut.xbp10.on) v(xdut.xbp10.pass_gate)
+ v(xdut.xbp10.pulldown) v(xdut.xbp10.released) v(xdut.xbp10.reset) v(xdut.xbp10.reset_n) v(xdut.xbp11.boot_bottom) v(xdut.xbp11.boot_top) v(xdut.xbp11.cascode) v(xdut.xbp11.discharge)
+ v(xdut.xbp11.discharge_stack) v(xdut.xbp11.off) v(xdut.xbp11.off_stack) v(xdut.xbp11.on) v(xdut.xbp11.pass_gate) v(xdut.xbp11.pulldown) v(xdut.xbp11.released) v(xdut.xbp11.reset)
+ v(xdut.xbp11.reset_n) v(xdut.xbp12.boot_bottom) v(xdut.xbp12.boot_top) v(xdut.xbp12.cascode) v(xdut.xbp12.discharge) v(xdut.xbp12.discharge_stack) v(xdut.xbp12.off) v(xdut.xbp12.off_stack)
+ v(xdut.xbp12.on) v(xdut.xbp12.pass_gate) v(xdut.xbp12.pulldown) v(xdut.xbp12.released) v(xdut.xbp12.reset) v(xdut.xbp12.reset_n) v(xdut.xbp2.boot_bottom) v(xdut.xbp2.boot_top)
+ v(xdut.xbp2.cascode) v(xdut.xbp2.discharge) v(xdut.xbp2.discharge_stack) v(xdut.xbp2.off) v(xdut.xbp2.off_stack) v(xdut.xbp2.on) v(xdut.xbp2.pass_gate) v(xdut.xbp2.pulldown)
+ v(xdut.xbp2.released) v(xdut.xbp2.reset) v(xdut.xbp2.reset_n) v(xdut.xbp3.boot_bottom) v(xdut.xbp3.boot_top) v(xdut.xbp3.cascode) v(xdut.xbp3.discharge) v(xdut.xbp3.discharge_stack)
+ v(xdut.xbp3.off) v(xdut.xbp3.off_stack) v(xdut.xbp3.on) v(xdut.xbp3.pass_gate) v(xdut.xbp3.pulldown) v(xdut.xbp3.released) v(xdut.xbp3.reset) v(xdut.xbp3.reset_n)
+ v(xdut.xbp4.boot_bottom) v(xdut.xbp4.boot_top) v(xdut.xbp4.cascode) v(xdut.xbp4.discharge) v(xdut.xbp4.discharge_stack) v(xdut.xbp4.off) v(xdut.xbp4.off_stack) v(xdut.xbp4.on)
+ v(xdut.xbp4.pass_gate) v(xdut.xbp4.pulldown) v(xdut.xbp4.released) v(xdut.xbp4.reset) v(xdut.xbp4.reset_n) v(xdut.xbp5.boot_bottom) v(xdut.xbp5.boot_top) v(xdut.xbp5.cascode)
+ v(xdut.xbp5.discharge) v(xdut.xbp5.discharge_stack) v(xdut.xbp5.off) v(xdut.xbp5.off_stack) v(xdut.xbp5.on) v(xdut.xbp5.pass_gate) v(xdut.xbp5.pulldown) v(xdut.xbp5.released)
+ v(xdut.xbp5.reset) v(xdut.xbp5.reset_n) v(xdut.xbp6.boot_bottom) v(xdut.xbp6.boot_top) v(xdut.xbp6.cascode) v(xdut.xbp6.discharge) v(xdut.xbp6.discharge_stack) v(xdut.xbp6.off)
+ v(xdut.xbp6.off_stack) v(xdut.xbp6.on) v(xdut.xbp6.pass_gate) v(xdut.xbp6.pulldown) v(xdut.xbp6.released) v(xdut.xbp6.reset) v(xdut.xbp6.reset_n) v(xdut.xbp7.boot_bottom)
+ v(xdut.xbp7.boot_top) v(xdut.xbp7.cascode) v(xdut.xbp7.discharge) v(xdut.xbp7.discharge_stack) v(xdut.xbp7.off) v(xdut.xbp7.off_stack) v(xdut.xbp7.on) v(xdut.xbp7.pass_gate)
+ v(xdut.xbp7.pulldown) v(xdut.xbp7.released) v(xdut.xbp7.reset) v(xdut.xbp7.reset_n) v(xdut.xbp8.boot_bottom) v(xdut.xbp8.boot_top) v(xdut.xbp8.cascode) v(xdut.xbp8.discharge)
+ v(xdut.xbp8.discharge_stack) v(xdut.xbp8.off) v(xdut.xbp8.off_stack) v(xdut.xbp8.on) v(xdut.xbp8.pass_gate) v(xdut.xbp8.pulldown) v(xdut.xbp8.released) v(xdut.xbp8.reset)
+ v(xdut.xbp8.reset_n) v(xdut.xbp9.boot_bottom) v(xdut.xbp9.boot_top) v(xdut.xbp9.cascode) v(xdut.xbp9.discharge) v(xdut.xbp9.discharge_stack) v(xdut.xbp9.off) v(xdut.xbp9.off_stack)
+ v(xdut.xbp9.on) v(xdut.xbp9.pass_gate) v(xdut.xbp9.pulldown) v(xdut.xbp9.released) v(xdut.xbp9.reset) v(xdut.xbp9.reset_n) v(xdut.xclk.a1) v(xdut.xclk.a1m)
+ v(xdut.xclk.a2) v(xdut.xclk.a2m) v(xdut.xclk.cb) v(xdut.xclk.ct) v(xdut.xclk.d1) v(xdut.xclk.d2) v(xdut.xclk.f1) v(xdut.xclk.f2)
+ v(xdut.xclk.p1a) v(xdut.xclk.p1b) v(xdut.xclk.p1c) v(xdut.xclk.p2a) v(xdut.xclk.p2b) v(xdut.xclk.p2c) v(xdut.xclk.x1) v(xdut.xclk.x2)
+ v(xdut.xdf1.dl) v(xdut.xdf1.dl1) v(xdut.xdf1.dl2) v(xdut.xdf1.dlb) v(xdut.xdf1.kg) v(xdut.xdf1.kgb) v(xdut.xdf1.kx) v(xdut.xdf1.ky)
+ v(xdut.xdf1.kz) v(xdut.xdf1.ldn) v(xdut.xdf1.ldx) v(xdut.xdf1.nx) v(xdut.xdf1.on) v(xdut.xdf1.onb) v(xdut.xdf1.ons) v(xdut.xdf1.pdb)
+ v(xdut.xdf1.pg) v(xdut.xdf1.pub) v(xdut.xdf1.pud) v(xdut.xdf1.px) v(xdut.xdf2.dl) v(xdut.xdf2.dl1) v(xdut.xdf2.dl2) v(xdut.xdf2.dlb)
+ v(xdut.xdf2.kg) v(xdut.xdf2.kgb) v(xdut.xdf2.kx) v(xdut.xdf2.ky) v(xdut.xdf2.kz) v(xdut.xdf2.ldn) v(xdut.xdf2.ldx) v(xdut.xdf2.nx)
+ v(xdut.xdf2.on) v(xdut.xdf2.onb) v(xdut.xdf2.ons) v(xdut.xdf2.pdb) v(xdut.xdf2.pg) v(xdut.xdf2.pub) v(xdut.xdf2.pud) v(xdut.xdf2.px)
+ v(xdut.xdo.dl) v(xdut.xdo.dl1) v(xdut.xdo.dl2) v(xdut.xdo.dlb) v(xdut.xdo.kg) v(xdut.xdo.kgb) v(xdut.xdo.kx) v(xdut.xdo.ky)
+ v(xdut.xdo.kz) v(xdut.xdo.ldn) v(xdut.xdo.ldx) v(xdut.xdo.nx) v(xdut.xdo.on) v(xdut.xdo.onb) v(xdut.xdo.ons) v(xdut.xdo.pdb)
+ v(xdut.xdo.pg) v(xdut.xdo.pub) v(xdut.xdo.pud) v(xdut.xdo.px) v(xdut.xdp1.dl) v(xdut.xdp1.dl1) v(xdut.xdp1.dl2) v(xdut.xdp1.dlb)
+ v(xdut.xdp1.kg) v(xdut.xdp1.kgb) v(xdut.xdp1.kx) v(xdut.xdp1.ky) v(xdut.xdp1.kz) v(xdut.xdp1.ldn) v(xdut.xdp1.ldx) v(xdut.xdp1.nx)
+ v(xdut.xdp1.on) v(xdut.xdp1.onb) v(xdut.xdp1.ons) v(xdut.xdp1.pdb) v(xdut.xdp1.pg) v(xdut.xdp1.pub) v(xdut.xdp1.pud) v(xdut.xdp1.px)
+ v(xdut.xdp2.dl) v(xdut.xdp2.dl1) v(xdut.xdp2.dl2) v(xdut.xdp2.dlb) v(xdut.xdp2.kg) v(xdut.xdp2.kgb) v(xdut.xdp2.kx) v(xdut.xdp2.ky)
+ v(xdut.xdp2.kz) v(xdut.xdp2.ldn) v(xdut.xdp2.ldx) v(xdut.xdp2.nx) v(xdut.xdp2.on) v(xdut.xdp2.onb) v(xdut.xdp2.ons) v(xdut.xdp2.pdb)
+ v(xdut.xdp2.pg) v(xdut.xdp2.pub) v(xdut.xdp2.pud) v(xdut.xdp2.px) v(xdut.xdr.dl) v(xdut.xdr.dl1) v(xdut.xdr.dl2) v(xdut.xdr.dlb)
+ v(xdut.xdr.kg) v(xdut.xdr.kgb) v(xdut.xdr.kx) v(xdut.xdr.ky) v(xdut.xdr.kz) v(xdut.xdr.ldn) v(xdut.xdr.ldx) v(xdut.xdr.nx)
+ v(xdut.xdr.on) v(xdut.xdr.onb) v(xdut.xdr.ons) v(xdut.xdr.pdb) v(xdut.xdr.pg) v(xdut.xdr.pub) v(xdut.xdr.pud) v(xdut.xdr.px)
+ v(xdut.xdro.dl) v(xdut.xdro.dl1) v(xdut.xdro.dl2) v(xdut.xdro.dlb) v(xdut.xdro.kg) v(xdut.xdro.kgb) v(xdut.xdro.kx) v(xdut.xdro.ky)
+ v(xdut.xdro.kz) v(xdut.xdro.ldn) v(xdut.xdro.ldx) v(xdut.xdro.nx) v(xdut.xdro.on) v(xdut.xdro.onb) v(xdut.xdro.ons) v(xdut.xdro.pdb)
+ v(xdut.xdro.pg) v(xdut.xdro.pub) v(xdut.xdro.pud) v(xdut.xdro.px) v(xdut.xs0.net_22_1_21_68) v(xdut.xs0.net_22_1_39_08) v(xdut.xs0.net_22_1_47_78) v(xdut.xs0.net_22_1_56_48)
+ v(xdut.xs0.net_22_1_65_18) v(xdut.xs0.net_22_1_73_88) v(xdut.xs0.net_22_1_91_28) v(xdut.xs0.net_22_1_99_98) v(xdut.xs0.net_n25_1_21_68) v(xdut.xs0.net_n25_1_39_08) v(xdut.xs0.net_n25_1_47_78) v(xdut.xs0.net_n25_1_56_48)
+ v(xdut.xs0.net_n25_1_65_18) v(xdut.xs0.net_n25_1_73_88) v(xdut.xs0.net_n25_1_91_28) v(xdut.xs0.net_n25_1_99_98) v(xdut.xs0.t0an) v(xdut.xs0.t0ap) v(xdut.xs0.t12bn) v(xdut.xs0.t12bp)
+ v(xdut.xs0.t4an) v(xdut.xs0.t4ap) v(xdut.xs0.t8bn) v(xdut.xs0.t8bp) v(xdut.xs1.t1an) v(xdut.xs1.t1ap) v(xdut.xs1.t5an) v(xdut.xs1.t5ap)
+ v(xdut.xs1.t5bn) v(xdut.xs1.t5bp) v(xdut.xs1.t9bn) v(xdut.xs1.t9bp) v(xdut.xs2.t10bn) v(xdut.xs2.t10bp) v(xdut.xs2.t2an) v(xdut.xs2.t2ap)
+ v(xdut.xs2.t6an) v(xdut.xs2.t6ap) v(xdut.xs2.t6bn) v(xdut.xs2.t6bp) v(xdut.xs3.t1an) v(xdut.xs3.t1ap) v(xdut.xs3.t5an) v(xdut.xs3.t5ap)
+ v(xdut.xs3.t5bn) v(xdut.xs3.t5bp) v(xdut.xs3.t9bn) v(xdut.xs3.t9bp) v(xdut.xtb.dmn) v(xdut.xtb.dmp) v(xdut.xtb.dn) v(xdut.xtb.dp)
+ v(xdut.xtb.dsn) v(xdut.xtb.dsp) v(xdut.xtb.ref) v(xdut.xtb.rm) v(xdut.xtb.rs) v(xdut.xtb.rx) v(xdut.xtb.sn) v(xdut.xtb.sp)
+ v(xdut.xtm.ch0b) v(xdut.xtm.ch1b) v(xdut.xtm.en1) v(xdut.xtm.en2) v(xdut.xtm.enl) v(xdut.xtm.ens) v(xdut.xtm.gh0) v(xdut.xtm.gh0b)
+ v(xdut.xtm.gh1) v(xdut.xtm.gh1b) v(xdut.xtm.gh2) v(xdut.xtm.gh2b) v(xdut.xtm.gh3) v(xdut.xtm.gh3b) v(xdut.xtm.sl0) v(xdut.xtm.sl1)
+ v(xdut.xtm.sl2) v(xdut.xtm.sl3) v(xdut.xtm.sn0) v(xdut.xtm.sn1) v(xdut.xtm.sn2) v(xdut.xtm.sn3) v(xdut.xtm.tend) v(xdut.xtm.xls0.g)
+ v(xdut.xtm.xls0.q) v(xdut.xtm.xls0.qb) v(xdut.xtm.xls0.x1) v(xdut.xtm.xls0.xr) v(xdut.xtm.xls1.g) v(xdut.xtm.xls1.q) v(xdut.xtm.xls1.qb) v(xdut.xtm.xls1.x1)
+ v(xdut.xtm.xls1.xr) v(xdut.xtm.xls2.g) v(xdut.xtm.xls2.q) v(xdut.xtm.xls2.qb) v(xdut.xtm.xls2.x1) v(xdut.xtm.xls2.xr) v(xdut.xtm.xls3.g) v(xdut.xtm.xls3.q)
+ v(xdut.xtm.xls3.qb) v(xdut.xtm.xls3.x1) v(xdut.xtm.xls3.xr) v(xdut.xtm.xlse.g) v(xdut.xtm.xlse.q) v(xdut.xtm.xlse.qb) v(xdut.xtm.xlse.x1) v(xdut.xtm.xlse.xr)
+ v(xdut.xtm.xsel0.n1) v(xdut.xtm.xsel0.n2) v(xdut.xtm.xsel1.n1) v(xdut.xtm.xsel1.n2) v(xdut.xtm.xsel2.n1) v(xdut.xtm.xsel2.n2) v(xdut.xtm.xsel3.n1) v(xdut.xtm.xsel3.n2)
+ v(xdut.z0an) v(xdut.z0ap) v(xdut.z0bn) v(xdut.z0bp) v(xdut.z1an) v(xdut.z1ap) v(xdut.z1bn) v(xdut.z1bp)
+ v(xdut.z2an) v(xdut.z2ap) v(xdut.z2bn) v(xdut.z2bp) v(xdut.z3an) v(xdut.z3ap) v(xdut.z3bn) v(xdut.z3bp)

.control
set num_threads=1
tran 0.1n 172n 90n uic
set wr_singlescale
set wr_vecnames
wrdata stress.dat allv
.endc
.end
