.subckt pfb_top VINP VINN VCM CLK RST_N TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 TEST_SEL3 TEST_CH0 TEST_CH1
+ OUT0P OUT0N OUT1IP OUT1IN OUT1QP OUT1QN OUT2P OUT2N VALID TOUTP TOUTN VDD VDDH VSS

* CLOCK AND SEQUENCER
XCLK CLK PHI1 PHI2 VDD VSS pfb_clkgen
* pfb_sequencer comes from the deck, as kit cells or as event-driven gates
XSEQ PHI1 PHI2 RST_N TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 TEST_SEL3
+ SE0 SE1 SE2 SE3 SE4 SE5 SE6 SE7 SE8 SE9 SE10 SE11 SE12 RE P1E ROE P2E F1E F2E VALID VDD VSS pfb_sequencer

* SAMPLING GATE GENERATORS
* One a tap and side
XBP0 VINP SE0 PHI1 GP0 VDD VSS pfb_bootstrap
XBN0 VINN SE0 PHI1 GN0 VDD VSS pfb_bootstrap
XBP1 VINP SE1 PHI1 GP1 VDD VSS pfb_bootstrap
XBN1 VINN SE1 PHI1 GN1 VDD VSS pfb_bootstrap
XBP2 VINP SE2 PHI1 GP2 VDD VSS pfb_bootstrap
XBN2 VINN SE2 PHI1 GN2 VDD VSS pfb_bootstrap
XBP3 VINP SE3 PHI1 GP3 VDD VSS pfb_bootstrap
XBN3 VINN SE3 PHI1 GN3 VDD VSS pfb_bootstrap
XBP4 VINP SE4 PHI1 GP4 VDD VSS pfb_bootstrap
XBN4 VINN SE4 PHI1 GN4 VDD VSS pfb_bootstrap
XBP5 VINP SE5 PHI1 GP5 VDD VSS pfb_bootstrap
XBN5 VINN SE5 PHI1 GN5 VDD VSS pfb_bootstrap
XBP6 VINP SE6 PHI1 GP6 VDD VSS pfb_bootstrap
XBN6 VINN SE6 PHI1 GN6 VDD VSS pfb_bootstrap
XBP7 VINP SE7 PHI1 GP7 VDD VSS pfb_bootstrap
XBN7 VINN SE7 PHI1 GN7 VDD VSS pfb_bootstrap
XBP8 VINP SE8 PHI1 GP8 VDD VSS pfb_bootstrap
XBN8 VINN SE8 PHI1 GN8 VDD VSS pfb_bootstrap
XBP9 VINP SE9 PHI1 GP9 VDD VSS pfb_bootstrap
XBN9 VINN SE9 PHI1 GN9 VDD VSS pfb_bootstrap
XBP10 VINP SE10 PHI1 GP10 VDD VSS pfb_bootstrap
XBN10 VINN SE10 PHI1 GN10 VDD VSS pfb_bootstrap
XBP11 VINP SE11 PHI1 GP11 VDD VSS pfb_bootstrap
XBN11 VINN SE11 PHI1 GN11 VDD VSS pfb_bootstrap
XBP12 VINP SE12 PHI1 GP12 VDD VSS pfb_bootstrap
XBN12 VINN SE12 PHI1 GN12 VDD VSS pfb_bootstrap

* WINDOW SLICES
XS0 VINP VINN GP0 GP4 GP8 GP12 GN0 GN4 GN8 GN12 P1L P2L Z0AP Z0AN Z0BP Z0BN VSS pfb_slice0
XS1 VINP VINN GP1 GP5 GP9 GN1 GN5 GN9 P1L P2L Z1AP Z1AN Z1BP Z1BN VSS pfb_slice13
XS2 VINP VINN GP2 GP6 GP10 GN2 GN6 GN10 P1L P2L Z2AP Z2AN Z2BP Z2BN VSS pfb_slice2
* Branch 3 is branch 1 reversed in time, so its halves land swapped
XS3 VINP VINN GP11 GP7 GP3 GN11 GN7 GN3 P1L P2L Z3BP Z3BN Z3AP Z3AN VSS pfb_slice13

* FFT
XFFT Z0AP Z0AN Z0BP Z0BN Z1AP Z1AN Z1BP Z1BN Z2AP Z2AN Z2BP Z2BN Z3AP Z3AN Z3BP Z3BN
+ OUT0P OUT0N OUT1IP OUT1IN OUT1QP OUT1QN OUT2P OUT2N RL F1L F2L OL ROL VCM VSS pfb_fft

* LINE DRIVERS
* P1 and P2 are levels, so their window inputs are tied high
XDR RE PHI1 RL RK VCM VDD VSS pfb_boostdrv
XDP1 P1E VDD P1L P1K VCM VDD VSS pfb_boostdrv
XDRO ROE PHI1 ROL ROK VCM VDD VSS pfb_boostdrv
XDP2 P2E VDD P2L P2K VCM VDD VSS pfb_boostdrv
XDF1 F1E PHI1 F1L F1K VCM VDD VSS pfb_boostdrv
XDF2 F2E PHI2 F2L F2K VCM VDD VSS pfb_boostdrv
XDO F2E PHI2 OL OK VCM VDD VSS pfb_boostdrv

* BOOST CAPACITORS
* P1 is three times its line counted at tt (switch gates, driver and wire). The others are trimmed so that
* the kicked level sits midway between 0.15 V of overdrive at ss_cold and the 1.65 V thin-oxide limit at
* slow devices, 1.32 V and -40 C, both with VCM at 0.43 V (doc/notes/kick_level_crossed_corners.md)
* 128 um of reset switch, as F1
XCBR RL RK cap_cmim w=20.5u l=20.5u
* 240 um of sharing switch, its wire and the driver: three times the 966 fF that the boost bench counts at tt
XCBP1 P1L P1K cap_cmim w=44.0u l=44.0u
* 16 um of output reset
XCBRO ROL ROK cap_cmim w=15.0u l=15.0u
* 160 um of half bridge and about 130 fF of wire
XCBP2 P2L P2K cap_cmim w=24.5u l=24.5u
* 128 um of stage-1 switch
XCBF1 F1L F1K cap_cmim w=20.5u l=20.5u
* 128 um of stage-2 switch, as F1
XCBF2 F2L F2K cap_cmim w=20.5u l=20.5u
* 32 um of output switch
XCBO OL OK cap_cmim w=15.8u l=15.8u

* TEST PATH
XTM OUT0P OUT0N OUT1IP OUT1IN OUT1QP OUT1QN OUT2P OUT2N MUXP MUXN
+ TEST_EN TEST_CH0 TEST_CH1 ENH ENHB VDD VDDH VSS pfb_testmux
XTB MUXP MUXN TOUTP TOUTN ENH VDDH VSS pfb_testbuf

* VCM DECOUPLING
* About 10 pF: the kicks and bus resets draw their charge from VCM in 0.1 ns steps
XCVCM VCM VSS cap_cmim w=40u l=40u m=4

* WIRE ESTIMATES
* gate routes from each bootstrap generator to its slice, about 80 um
CWGP0 GP0 VSS 20f
CWGN0 GN0 VSS 20f
CWGP1 GP1 VSS 20f
CWGN1 GN1 VSS 20f
CWGP2 GP2 VSS 20f
CWGN2 GN2 VSS 20f
CWGP3 GP3 VSS 20f
CWGN3 GN3 VSS 20f
CWGP4 GP4 VSS 20f
CWGN4 GN4 VSS 20f
CWGP5 GP5 VSS 20f
CWGN5 GN5 VSS 20f
CWGP6 GP6 VSS 20f
CWGN6 GN6 VSS 20f
CWGP7 GP7 VSS 20f
CWGN7 GN7 VSS 20f
CWGP8 GP8 VSS 20f
CWGN8 GN8 VSS 20f
CWGP9 GP9 VSS 20f
CWGN9 GN9 VSS 20f
CWGP10 GP10 VSS 20f
CWGN10 GN10 VSS 20f
CWGP11 GP11 VSS 20f
CWGN11 GN11 VSS 20f
CWGP12 GP12 VSS 20f
CWGN12 GN12 VSS 20f
* boosted lines. P1 and P2 run along the row of slices to their drivers, about 430 um at 0.2 fF/um as
* branch 0's P1 track; each slice carries its own share of both lines.
CWRL RL VSS 40f
CWP1L P1L VSS 90f
CWROL ROL VSS 20f
CWP2L P2L VSS 90f
CWF1L F1L VSS 40f
CWF2L F2L VSS 40f
CWOL OL VSS 20f
.ends pfb_top
