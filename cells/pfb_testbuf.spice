.subckt pfb_testbuf MUXP MUXN TOUTP TOUTN ENH VDDH VSS
* Off state: TOUTP and TOUTN are parked at VDDH, and REF and SP/SN at TOUTP and TOUTN, so every node
* that faces VDDH when ENH is low sits behind a cascode or at the same level as its neighbours

* BIAS REFERENCE
* About 100 uA: (VDDH - VSG) across 80 squares of rppd
XRB REF RX VSS rppd w=0.5u l=40u
XPR REF REF VDDH VDDH sg13_hv_pmos w=10u l=1u ng=2
* RX is parked at VDDH when off, so the switch sees it only through XNC, whose source then stays about
* 0.7 V lower. The 3 squares under the switch keep its VGS 50 mV or more below ENH while the current flows.
XNC RX REF RM VSS sg13_hv_nmos w=2u l=0.45u
XNE RM ENH RS VSS sg13_hv_nmos w=2u l=0.45u
XRS RS VSS VSS rppd w=0.5u l=1.5u
* Off-state park of REF. 8 um: once the buffer is off, the cascode midpoints RM, DMP and DMN creep up (about
* 0.8 V/us 30 ns later) and push about 8 nA into REF through the cascodes' gates. Through 1 um REF sat 16 uV
* above VDDH at ff and -40 C, so that XPO saw 1 uV more than VDDH; through 8 um it sits 0.6 uV above
* (doc/notes/testbuf_ref_park.md)
XPO REF ENH TOUTP VDDH sg13_hv_pmos w=8u l=0.45u ng=2

* INPUT FOLLOWERS
* The selected output floats once O opens, and a follower's gate-source capacitance would carry the
* slow 5 pF output's old level onto it (about 4 % of the last frame at tt). This small stage settles its
* 50 fF in well under a phase, so its gate charge is the same whenever O opens.
XPAP SP REF VDDH VDDH sg13_hv_pmos w=2u l=1u
XPAN SN REF VDDH VDDH sg13_hv_pmos w=2u l=1u
XSAP DP MUXP SP SP sg13_hv_pmos w=2u l=0.45u
XSAN DN MUXN SN SN sg13_hv_pmos w=2u l=0.45u
XPSP SP ENH TOUTP VDDH sg13_hv_pmos w=1u l=0.45u
XPSN SN ENH TOUTN VDDH sg13_hv_pmos w=1u l=0.45u

* FOLLOWER DRAINS
* Both followers of a side drain into DP or DN, which is cut from VSS while ENH is low. The cut has the
* same cascode as the reference. 6 squares keep tens of millivolts on DSP even while only the input
* follower conducts (TOUT still low at an enable), so the VGS of XNDP stays below ENH as ENH settles.
XNCP DP REF DMP VSS sg13_hv_nmos w=8u l=0.45u
XNCN DN REF DMN VSS sg13_hv_nmos w=8u l=0.45u
XNDP DMP ENH DSP VSS sg13_hv_nmos w=8u l=0.45u
XNDN DMN ENH DSN VSS sg13_hv_nmos w=8u l=0.45u
XRSP DSP VSS VSS rppd w=0.5u l=3u
XRSN DSN VSS VSS rppd w=0.5u l=3u

* OUTPUT FOLLOWERS
* Twice the reference current, 200 uA a side: slews 5 pF by 0.2 V in 5 ns
XPBP TOUTP REF VDDH VDDH sg13_hv_pmos w=20u l=1u ng=4
XPBN TOUTN REF VDDH VDDH sg13_hv_pmos w=20u l=1u ng=4
* Bulk on the source: no body effect, so the gain stays near one over the output range
XSFP DP SP TOUTP TOUTP sg13_hv_pmos w=20u l=0.45u ng=4
XSFN DN SN TOUTN TOUTN sg13_hv_pmos w=20u l=0.45u ng=4
* Output park: brings the tester's 5 pF to within 10 mV of VDDH about 20 ns after power-up at tt
XPTP TOUTP ENH VDDH VDDH sg13_hv_pmos w=10u l=0.45u
XPTN TOUTN ENH VDDH VDDH sg13_hv_pmos w=10u l=0.45u
.ends pfb_testbuf
