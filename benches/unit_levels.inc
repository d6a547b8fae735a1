* Power-up levels of the unit groups, P and N far apart, so that the first frame shows whether reset
* cleared them. Each unit's own plate node sits behind the kit's 55 mOhm series resistor, so it is set
* too. Branch 0 is drawn, and its extracted units start at 0 V on both sides, as uic leaves them.
.ic v(xdut.xs1.t1ap)=0.8 v(xdut.xs1.xc1ap.1)=0.8 v(xdut.xs1.t5ap)=0.8 v(xdut.xs1.xc5ap_6.1)=0.8
+ v(xdut.xs1.xc5ap_5.1)=0.8 v(xdut.xs1.t5bp)=0.8 v(xdut.xs1.xc5bp_6.1)=0.8 v(xdut.xs1.xc5bp_5.1)=0.8
+ v(xdut.xs1.t9bp)=0.8 v(xdut.xs1.xc9bp_5.1)=0.8 v(xdut.xs1.xc9bp_4.1)=0.8 v(xdut.xs1.t1an)=0 v(xdut.xs1.xc1an.1)=0
+ v(xdut.xs1.t5an)=0 v(xdut.xs1.xc5an_6.1)=0 v(xdut.xs1.xc5an_5.1)=0 v(xdut.xs1.t5bn)=0 v(xdut.xs1.xc5bn_6.1)=0
+ v(xdut.xs1.xc5bn_5.1)=0 v(xdut.xs1.t9bn)=0 v(xdut.xs1.xc9bn_5.1)=0 v(xdut.xs1.xc9bn_4.1)=0 v(xdut.xs2.t2ap)=0.8
+ v(xdut.xs2.xc2ap.1)=0.8 v(xdut.xs2.t6ap)=0.8 v(xdut.xs2.xc6ap.1)=0.8 v(xdut.xs2.t6bp)=0.8 v(xdut.xs2.xc6bp.1)=0.8
+ v(xdut.xs2.t10bp)=0.8 v(xdut.xs2.xc10bp.1)=0.8 v(xdut.xs2.t2an)=0 v(xdut.xs2.xc2an.1)=0 v(xdut.xs2.t6an)=0
+ v(xdut.xs2.xc6an.1)=0 v(xdut.xs2.t6bn)=0 v(xdut.xs2.xc6bn.1)=0 v(xdut.xs2.t10bn)=0 v(xdut.xs2.xc10bn.1)=0
+ v(xdut.xs3.t1ap)=0.8 v(xdut.xs3.xc1ap.1)=0.8 v(xdut.xs3.t5ap)=0.8 v(xdut.xs3.xc5ap_6.1)=0.8
+ v(xdut.xs3.xc5ap_5.1)=0.8 v(xdut.xs3.t5bp)=0.8 v(xdut.xs3.xc5bp_6.1)=0.8 v(xdut.xs3.xc5bp_5.1)=0.8
+ v(xdut.xs3.t9bp)=0.8 v(xdut.xs3.xc9bp_5.1)=0.8 v(xdut.xs3.xc9bp_4.1)=0.8 v(xdut.xs3.t1an)=0 v(xdut.xs3.xc1an.1)=0
+ v(xdut.xs3.t5an)=0 v(xdut.xs3.xc5an_6.1)=0 v(xdut.xs3.xc5an_5.1)=0 v(xdut.xs3.t5bn)=0 v(xdut.xs3.xc5bn_6.1)=0
+ v(xdut.xs3.xc5bn_5.1)=0 v(xdut.xs3.t9bn)=0 v(xdut.xs3.xc9bn_5.1)=0 v(xdut.xs3.xc9bn_4.1)=0
