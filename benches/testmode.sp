* testmode: whole circuit in test mode from a ramped start-up, one tap a frame through the test path, then the zero reading
.include $ROOT/cells/pfb_top.spice
.include $ROOT/build/rtl/pfb_sequencer_cells.spice

.param vcm=0.4 vin=0.4

* SUPPLIES
* Ramped from zero, with the unit groups at their power-up levels
VDD  vdd  0 PWL(0 0 1.5n {vdd})
VDDH vddh 0 PWL(0 0 1.5n {vddh})
VCM  vcm0 0 PWL(0 0 1.5n {vcm})
RCM  vcm0 vcm 5
.include $ROOT/benches/unit_levels.inc

* CLOCK AND CONTROLS
* Reset is released in the high phase, with TEST_EN high and select 0, so frame 0, the first that VALID
* marks, reads tap 0. Cycle 0 of frame j opens at 11 ns + 80 ns j. Select j is set 39 ns before frame j
* and latched in cycle 15 of frame j - 1; frame 13 fires no tap.
VCK  ck0 0 PULSE(0 {vdd} 0.95n 100p 100p 2.4n 5n)
RCK  ck0 clk 50
VRST rst0 0 PWL(0 0 2.15n 0 2.25n {vdd})
RRST rst0 rst_n 50
VTE  te0 0 PWL(0 0 1.5n {vdd})
RTE  te0 test_en 50
VTS0 ts00 0 PWL(0 0 41n 0 41.1n {vdd} 121n {vdd} 121.1n 0 201n 0 201.1n {vdd} 281n {vdd} 281.1n 0 361n 0
+ 361.1n {vdd} 441n {vdd} 441.1n 0 521n 0 521.1n {vdd} 601n {vdd} 601.1n 0 681n 0 681.1n {vdd} 761n {vdd}
+ 761.1n 0 841n 0 841.1n {vdd} 921n {vdd} 921.1n 0 1001n 0 1001.1n {vdd})
VTS1 ts10 0 PWL(0 0 121n 0 121.1n {vdd} 281n {vdd} 281.1n 0 441n 0 441.1n {vdd} 601n {vdd} 601.1n 0
+ 761n 0 761.1n {vdd} 921n {vdd} 921.1n 0)
VTS2 ts20 0 PWL(0 0 281n 0 281.1n {vdd} 601n {vdd} 601.1n 0 921n 0 921.1n {vdd})
VTS3 ts30 0 PWL(0 0 601n 0 601.1n {vdd})
RTS0 ts00 ts0 50
RTS1 ts10 ts1 50
RTS2 ts20 ts2 50
RTS3 ts30 ts3 50
VTC  tc 0 0
RTC0 tc tc0 50
RTC1 tc tc1 50

* INPUT
* Full-scale DC, 0.4 V differential
VIP inp0 0 {vcm+vin/2}
VIN inn0 0 {vcm-vin/2}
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

.option method=gear klu reltol=1e-2
.control
set num_threads=1
save v(toutp) v(toutn) v(out0p) v(out0n) v(valid)
tran 0.1n 1170n uic
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(toutp) v(toutn) v(out0p) v(out0n) v(valid)
.endc
.end
