* testmode: whole circuit in test mode from a ramped start-up, one tap a frame through the test path, then the zero reading
.include $ROOT/cells/pfb_top.spice
.include $ROOT/build/rtl/pfb_sequencer_events.spice

.param vcm=0.4 vin=0.4

* SUPPLIES
* Ramped from zero, with the unit groups at their power-up levels
VDD  vdd  0 PWL(0 0 1.5n {vdd})
VDDH vddh 0 PWL(0 0 1.5n {vddh})
VCM  vcm0 0 PWL(0 0 1.5n {vcm})
RCM  vcm0 vcm 5
.include $ROOT/benches/unit_levels.inc

* CLOCK AND CONTROLS
* Reset is held for three clock cycles after the supplies are up and released in the high phase with
* TEST_EN high and select 0, so frame 0, the first that VALID marks, reads tap 0. Cycle 0 of frame j opens
* at 26 ns + 80 ns j. Select j is set 39 ns before frame j and latched in cycle 15 of frame j - 1; frame 13
* fires no tap.
VCK  ck0 0 PULSE(0 {vdd} 0.95n 100p 100p 2.4n 5n)
RCK  ck0 clk 50
VRST rst0 0 PWL(0 0 17.15n 0 17.25n {vdd})
RRST rst0 rst_n 50
VTE  te0 0 PWL(0 0 1.5n {vdd})
RTE  te0 test_en 50
VTS0 ts00 0 PWL(0 0 56n 0 56.1n {vdd} 136n {vdd} 136.1n 0 216n 0 216.1n {vdd} 296n {vdd} 296.1n 0 376n 0
+ 376.1n {vdd} 456n {vdd} 456.1n 0 536n 0 536.1n {vdd} 616n {vdd} 616.1n 0 696n 0 696.1n {vdd} 776n {vdd}
+ 776.1n 0 856n 0 856.1n {vdd} 936n {vdd} 936.1n 0 1016n 0 1016.1n {vdd})
VTS1 ts10 0 PWL(0 0 136n 0 136.1n {vdd} 296n {vdd} 296.1n 0 456n 0 456.1n {vdd} 616n {vdd} 616.1n 0
+ 776n 0 776.1n {vdd} 936n {vdd} 936.1n 0)
VTS2 ts20 0 PWL(0 0 296n 0 296.1n {vdd} 616n {vdd} 616.1n 0 936n 0 936.1n {vdd})
VTS3 ts30 0 PWL(0 0 616n 0 616.1n {vdd})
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
* ngspice cuts trtol to 1 whenever event-driven gates are present, which doubles the time points, so the
* default is restored
set xtrtol=7
tran 0.1n 1206n uic
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(toutp) v(toutn) v(out0p) v(out0n) v(valid)
.endc
.end
