.subckt pfb_testbuf MUXP MUXN TOUTP TOUTN ENH VDDH VSS

* BIAS REFERENCE
* About 100 uA: (VDDH - VSG) across 80 squares of rppd
XRB REF RX VSS rppd w=0.5u l=40u
XNE RX ENH VSS VSS sg13_hv_nmos w=2u l=0.45u
XPR REF REF VDDH VDDH sg13_hv_pmos w=10u l=1u ng=2
* Off state: mirror gate pulled to VDDH, so neither follower draws current
XPO REF ENH VDDH VDDH sg13_hv_pmos w=1u l=0.45u

* INPUT FOLLOWERS
* The selected output floats once O opens, and a follower's gate-source capacitance would carry the
* slow 5 pF output's old level onto it (about 4 % of the last frame at tt). This small stage settles its
* 50 fF in well under a phase, so its gate charge is the same whenever O opens.
XPAP SP REF VDDH VDDH sg13_hv_pmos w=2u l=1u
XPAN SN REF VDDH VDDH sg13_hv_pmos w=2u l=1u
XSAP DP MUXP SP SP sg13_hv_pmos w=2u l=0.45u
XSAN DN MUXN SN SN sg13_hv_pmos w=2u l=0.45u
* Off state: the stage's wells are held at VDDH, since floating they are kicked below ground, and its
* drains are cut from VSS, since the held well would otherwise draw 0.3 mA through the follower
XPSP SP ENH VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XPSN SN ENH VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XNDP DP ENH VSS VSS sg13_hv_nmos w=1u l=0.45u
XNDN DN ENH VSS VSS sg13_hv_nmos w=1u l=0.45u

* OUTPUT FOLLOWERS
* Twice the reference current, 200 uA a side: slews 5 pF by 0.2 V in 5 ns
XPBP TOUTP REF VDDH VDDH sg13_hv_pmos w=20u l=1u ng=4
XPBN TOUTN REF VDDH VDDH sg13_hv_pmos w=20u l=1u ng=4
* Bulk on the source: no body effect, so the gain stays near one over the output range
XSFP VSS SP TOUTP TOUTP sg13_hv_pmos w=20u l=0.45u ng=4
XSFN VSS SN TOUTN TOUTN sg13_hv_pmos w=20u l=0.45u ng=4
.ends pfb_testbuf
