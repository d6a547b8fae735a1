* model: whole circuit from a ramped start-up over one frame of the channel-1 centre tone
.include "$HEADER"
.include "$NETLIST"
$STDCELLS
.include "$ROOT/cells/pfb_top.spice"
.include "$ROOT/build/rtl/pfb_sequencer_events.spice"

.param fs=200e6 amp=0.2 vcm=0.4
.func edge(x) {min(max(x/1n, 0), 1)}
.func frame(t0) {edge(time-t0+0.5n) - edge(time-t0-79.5n)}

* SUPPLIES
* Ramped from zero, with the unit groups at their power-up levels
VDD  vdd  0 PWL(0 0 1.5n {vdd})
VDDH vddh 0 PWL(0 0 1.5n {vddh})
VCM  vcm0 0 PWL(0 0 1.5n {vcm})
RCM  vcm0 vcm 5
.include "$ROOT/benches/unit_levels.inc"

* CLOCK AND CONTROLS
* First rising edge at 1 ns; reset released in the low phase, so cycle 0 of frame 0 opens at 11 ns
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

* INPUT
* Frame 0 (cycle 0 at 11 ns) carries fs/4 from its cycle 15 before to its cycle 14, phase counted from
* the nominal sampling of tap 0, the clock fall 2.5 ns into cycle 0.
BST stim 0 V = amp*frame(6n)*cos(2*pi*fs/4*(time-13.5n))
EP inp0 vcm stim 0 0.5
EN inn0 vcm stim 0 -0.5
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
save v(out1ip) v(out1in) v(out1qp) v(out1qn) v(valid)
* ngspice cuts trtol to 1 whenever event-driven gates are present, which doubles the time points, so the
* default is restored
set xtrtol=7
tran 0.1n 160n uic
set wr_singlescale
set wr_vecnames
wrdata frames.dat v(out1ip) v(out1in) v(out1qp) v(out1qn) v(valid)
.endc
.end
