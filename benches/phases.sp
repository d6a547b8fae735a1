* phases: clock generator, kit-cell sequencer and line drivers on their real loads, reset and one frame
.include $ROOT/cells/pfb_top.spice
.include $ROOT/build/rtl/pfb_sequencer_cells.spice

.param vcm=0.4

* SUPPLIES
VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
VCM  vcm0 0 {vcm}
RCM  vcm0 vcm 5

* CLOCK AND CONTROLS
VCK  ck0 0 PULSE(0 {vdd} 0.95n 100p 100p 2.4n 5n)
RCK  ck0 clk 50
VRST rst0 0 PWL(0 0 3.45n 0 3.55n {vdd})
RRST rst0 rst_n 50
VTL  tlow 0 0
RTE  tlow test_en 50
RTS0 tlow ts0 50
RTS1 tlow ts1 50
RTS2 tlow ts2 50
RTS3 tlow ts3 50
RTC0 tlow tc0 50
RTC1 tlow tc1 50

* INPUT AT VCM
RINP vcm vinp 50
RINN vcm vinn 50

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

.option method=gear klu reltol=1e-2
.control
set num_threads=1
save v(xdut.phi1) v(xdut.phi2) v(xdut.se0) v(xdut.se4) v(xdut.se12) v(xdut.re) v(xdut.p1e) v(xdut.roe) v(xdut.p2e) v(xdut.f1e) v(xdut.f2e) v(valid) v(xdut.gp0) v(xdut.gp12) v(xdut.rl) v(xdut.p1l) v(xdut.p2l) v(xdut.f1l) v(xdut.f2l) v(xdut.ol) v(xdut.rol)
tran 0.1n 100n uic
set wr_singlescale
set wr_vecnames
wrdata phases.dat v(xdut.phi1) v(xdut.phi2) v(xdut.se0) v(xdut.se4) v(xdut.se12) v(xdut.re) v(xdut.p1e) v(xdut.roe) v(xdut.p2e) v(xdut.f1e) v(xdut.f2e) v(valid) v(xdut.gp0) v(xdut.gp12) v(xdut.rl) v(xdut.p1l) v(xdut.p2l) v(xdut.f1l) v(xdut.f2l) v(xdut.ol) v(xdut.rol)
.endc
.end
